pellogfilter fc against code, both ranges, for the fixed codes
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
alterparam high = 0
let code_value = 0
while code_value < 32
  alterparam code = $&code_value
  reset
  ac dec 40 10 400k
  let h = i(viout)
  wrdata sweep_0_$&code_value h
  let code_value = code_value + 1
end

* HIGH RANGE
alterparam high = 1
let code_value = 0
while code_value < 32
  alterparam code = $&code_value
  reset
  ac dec 40 10 400k
  let h = i(viout)
  wrdata sweep_1_$&code_value h
  let code_value = code_value + 1
end
.endc
.end
