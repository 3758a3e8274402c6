pellogfilter buffer loading, top code, high range
.param code = 31
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp
.param probe1 = 0 probe2 = 0
* test currents into the buffered capacitor nodes
Iprobe1 0 xdut.xcore.b1 dc 0 ac {probe1}
Iprobe2 0 xdut.xcore.b2 dc 0 ac {probe2}
* thermal voltage at the run's temperature
Bthermal thermal 0 V = 8.617333e-5*(temper+273.15)
Rthermal thermal 0 1meg

.control
set num_threads=1
op
let state_current = i(viout)
let thermal_voltage = v(thermal)
let state_current_na = 1e9*state_current
echo "state_current_na = $&state_current_na"

* OUTPUT RESISTANCE AT 10 KHZ
alterparam probe1 = 1
reset
ac lin 1 10k 10k
let r1 = abs(v(xdut.xcore.b1))
let loading_b1 = 1 + r1*op1.state_current/op1.thermal_voltage
echo "loading_b1 = $&loading_b1"

alterparam probe1 = 0
alterparam probe2 = 1
reset
ac lin 1 10k 10k
let r2 = abs(v(xdut.xcore.b2))
let loading_b2 = 1 + r2*op1.state_current/op1.thermal_voltage
echo "loading_b2 = $&loading_b2"
.endc
.end
