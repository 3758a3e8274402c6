pellogfilter supply current, woken, top code, high range, clock running
.param code = 31
.param high = 1
.param count = 32
.param wake_at = 5u
.include $ROOT/cells/plf_filter.sp
.include $ROOT/cells/plf_top.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock.sp
.include $ROOT/benches/top_fixture.sp

.control
set num_threads=1
tran 0.1u 150u 0 250n

* MEAN OVER THE LAST 50 US
let supply = -i(vdda) - i(vvccd) + i(viref)
meas tran supply_mean avg supply from=100u to=150u
meas tran ready_level find v(ready) at=150u
* no figure unless the filter is awake
if ready_level > 0.9
  let idd_ua = 1e6*supply_mean
  echo "idd_ua = $&idd_ua"
else
  echo "supply: ready is low at the end of the record, no figure"
end
.endc
.end
