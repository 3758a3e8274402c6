pellogfilter operating point of every device, top code, high range, awake
.param code = 31
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp

.control
set num_threads=1
set width=256
op
show m : id vgs vds vdsat vth gm
print v(iin) v(iout) v(xdut.c1) v(xdut.xcore.c2) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.r) v(xdut.vr)
.endc
.end
