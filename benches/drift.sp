pellogfilter drift, fc at the two fixed codes
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp
Isig 0 iin dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HIGH RANGE, CODE NEAREST 16 KHZ
alterparam code = {code16k}
alterparam high = 1
reset
ac dec 40 100 400k
let h = i(viout)
wrdata drift_16k.txt h

* LOW RANGE, CODE NEAREST 4 KHZ
alterparam code = {code4k}
alterparam high = 0
reset
ac dec 40 100 400k
let h = i(viout)
wrdata drift_4k.txt h
.endc
.end
