pellogfilter wake-up, low range, code nearest 4 kHz, from power-down to within 2% of the settled output
.include $ROOT/benches/settings.sp
.param code = {code4k}
.param high = 0
.param count = 64
.param wake_at = 5u
.include $ROOT/cells/plf_filter.sp
.include $ROOT/cells/plf_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/build/wake_low_clock.sp
.include $ROOT/benches/top_fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WAKE-UP
save i(viout) v(xdut.xfilter.xcore.r)
tran 0.1u 0.41m 0 250n
let iout_signal = i(viout)
let reference_node = v(xdut.xfilter.xcore.r)
wrdata wake.txt iout_signal reference_node
.endc
.end
