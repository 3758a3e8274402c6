pellogfilter tune, fc and Q at both ends of both ranges and at the codes nearest 16 kHz and 4 kHz
.include $ROOT/benches/settings.sp
.param code = 0
.param high = 0
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/awake_fixture.sp
Isig 0 iin dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOW RANGE
alterparam code = 0
alterparam high = 0
set awake_stop = 1000u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_min.txt h

alterparam code = 31
set awake_stop = 160u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_max.txt h

alterparam code = {code4k}
set awake_stop = 340u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_4k.txt h

* HIGH RANGE
alterparam code = 0
alterparam high = 1
set awake_stop = 300u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_min.txt h

alterparam code = 31
set awake_stop = 120u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_max.txt h

alterparam code = {code16k}
set awake_stop = 140u
.include $ROOT/benches/awake_control.sp
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_16k.txt h
.endc
.end
