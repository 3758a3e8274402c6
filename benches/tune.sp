pellogfilter tune, fc and Q at both ends of both ranges and at the codes nearest 16 kHz and 4 kHz
.include $ROOT/benches/settings.sp
.param code = 0
.param high = 0
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp
Isig 0 iin dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOW RANGE
alterparam code = 0
alterparam high = 0
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_min.txt h

alterparam code = 31
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_max.txt h

alterparam code = {code4k}
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_low_4k.txt h

* HIGH RANGE
alterparam code = 0
alterparam high = 1
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_min.txt h

alterparam code = 31
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_max.txt h

alterparam code = {code16k}
reset
ac dec 40 10 400k
let h = i(viout)
wrdata tune_high_16k.txt h
.endc
.end
