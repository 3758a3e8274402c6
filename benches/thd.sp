pellogfilter thd, 1 kHz at 200 nA peak on the 400 nA input bias, code nearest 16 kHz
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/awake_fixture.sp
.param amplitude = 200n
Isig 0 iin dc 0 sin(0 {amplitude} 1k)
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AWAKE STATE
* without the tone, whose phase at the record's end would set the nodeset
alterparam amplitude = 0
set awake_stop = 140u
.include $ROOT/benches/awake_control.sp

* TONE
alterparam amplitude = 200n
reset
tran 0.5u 3m 0 0.5u
let iout_signal = i(viout)
wrdata thd.txt iout_signal

* INPUT NODE
meas tran iin_level avg v(iin) from=1m to=3m
if iin_level > 0
  let iin_mv = 1000*iin_level
  let shunt_na = 1e9*iin_level/10e6
  echo "iin_dc_mv = $&iin_mv"
  echo "shunt_na = $&shunt_na"
end
.endc
.end
