pellogfilter wake-up, high range, code nearest 16 kHz, from power-down to within 2% of the settled output
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.param count = 32
.param wake_at = 5u
.include $ROOT/cells/plf_filter.sp
.include $ROOT/cells/plf_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/top_fixture.sp
.include $ROOT/benches/reference_fixture.sp

* The kit's flip-flops need trtol=0.1 for the step control to resolve each clock edge.
* With the default the counter races through at transistor level.
.options trtol=0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLED LEVEL
op
let settled = i(viout_ref)
print settled > wake_settled.txt

* WAKE-UP
alterparam refon = 0
reset
tran 0.1u 0.2m 0 50n
let iout_signal = i(viout)
wrdata wake.txt iout_signal
.endc
.end
