pellogfilter function, whole circuit woken by its sequencer, one period of a 5 kHz tone at the code nearest 16 kHz
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.param count = 32
.param wake_at = 5u
.include $ROOT/cells/plf_filter.sp
.include $ROOT/cells/plf_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/build/function_clock.sp
.include $ROOT/benches/top_fixture.sp
Isig 0 iin dc 0 sin(0 200n 5k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 0.3m 0 250n
let iout_signal = i(viout)
wrdata function.txt iout_signal

* SEQUENCER PINS
* benches/post.tcl counts the cycles of pre and preset in them.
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
