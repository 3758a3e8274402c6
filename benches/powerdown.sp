pellogfilter power-down current, wake low, into vdda and iref
.param code = 31
.param high = 1
.param count = 32
.param wake_at = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/cells/plf_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock.sp
.include $ROOT/benches/top_fixture.sp

.control
set num_threads=1
tran 0.1u 30u 0 250n

* MEAN OVER THE LAST 20 US
let filter_current = -i(vdda) + i(viref)
meas tran ipd_mean avg filter_current from=10u to=30u
let ipd_na = 1e9*ipd_mean
echo "ipd_na = $&ipd_na"
let iref_pin = i(viref)
meas tran iref_mean avg iref_pin from=10u to=30u
let iref_na = 1e9*iref_mean
echo "iref_pin_na = $&iref_na"
.endc
.end
