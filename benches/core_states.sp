pellogfilter core from both extreme capacitor states, awake, code nearest 16 kHz and low range code 0
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.param c1_high = 0
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp

* Every bias is at its operating point. Only the capacitors start away from theirs, each at
* one rail, through .ic, which holds them for the initial operating point and then lets go.
* I_C1 is read in the output mirror's input cascode, which carries it. The low range's
* code 0 runs longest, because its 6 nA loops take milliseconds to leave a rail. At ss_cold
* C1 comes up from near vss on I_Q alone for some 4.5 ms, so that record is 10 ms long.
.ic v(xdut.c1)={c1_high*vdd} v(xdut.xcore.c2)={(1-c1_high)*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE NEAREST 16 KHZ
op
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
print i_c1 c1 c2 > high_16k_op.txt

alterparam c1_high = 0
reset
save @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.c1) v(xdut.xcore.c2)
tran 0.5u 1m 0 1u
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
wrdata high_16k_c1_low.txt i_c1 c1 c2

alterparam c1_high = 1
reset
save @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.c1) v(xdut.xcore.c2)
tran 0.5u 1m 0 1u
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
wrdata high_16k_c1_high.txt i_c1 c1 c2

* LOW RANGE, CODE 0
alterparam code = 0
alterparam high = 0
reset
op
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
print i_c1 c1 c2 > low_0_op.txt

alterparam c1_high = 0
reset
save @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.c1) v(xdut.xcore.c2)
tran 2u 10m 0 5u
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
wrdata low_0_c1_low.txt i_c1 c1 c2

alterparam c1_high = 1
reset
save @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.c1) v(xdut.xcore.c2)
tran 2u 10m 0 5u
let i_c1 = @m.xdut.xoutmirror.xcascode_in.msky130_fd_pr__pfet_01v8_lvt[id]
let c1 = v(xdut.c1)
let c2 = v(xdut.xcore.c2)
wrdata low_0_c1_high.txt i_c1 c1 c2
.endc
.end
