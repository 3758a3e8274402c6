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
tran 0.1u 80u 0 250n

* MEAN OVER 20 CYCLES FROM 60 US
* ready rises near 40 us. In a 150 us record at tt, every 5 us mean from 60 us on lay within
* 0.1% of the mean from 100 to 150 us, so the record ends at 80 us.
let supply = -i(vdda) - i(vvccd) + i(viref)
meas tran supply_mean avg supply from=60u to=80u
meas tran ready_before find v(ready) at=45u
meas tran ready_level find v(ready) at=80u
* no figure unless the filter is awake 15 us before the window and at its end
if ready_before > 0.9 & ready_level > 0.9
  let idd_ua = 1e6*supply_mean
  echo "idd_ua = $&idd_ua"
else
  echo "supply: ready is low at 45 us or at the end of the record, no figure"
end
.endc
.end
