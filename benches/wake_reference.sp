pellogfilter settled output, operating point of the awake filter at the wake bench's code and range
* setting.sp holds the wake deck's own code and range lines, written by benches/wake.tcl.
.include $ROOT/benches/settings.sp
.include setting.sp
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp

.control
set num_threads=1
op
let settled = i(viout)
print settled > wake_settled.txt
.endc
.end
