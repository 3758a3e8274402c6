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
save i(viout) v(xdut.xfilter.xcore.r) v(clk) v(wake) v(xdut.pre) v(xdut.preset) v(xdut.pd) v(ready) v(vccd)
tran 0.1u 0.41m 0 250n
let iout_signal = i(viout)
let reference_node = v(xdut.xfilter.xcore.r)
wrdata wake.txt iout_signal reference_node

* SEQUENCER PINS
* benches/wake.tcl counts the cycles of pre and preset in them.
let clock_in = v(clk)
let wake_in = v(wake)
let pre_out = v(xdut.pre)
let preset_out = v(xdut.preset)
let pd_out = v(xdut.pd)
let ready_out = v(ready)
let supply = v(vccd)
wrdata sequence.txt clock_in wake_in pre_out preset_out pd_out ready_out supply
.endc
.end
