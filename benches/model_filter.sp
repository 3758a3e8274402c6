pellogfilter model, operating point of the awake filter at the code nearest 16 kHz
* The fixed biases, the working voltages of the DAC's loads and the output mirror's currents,
* read in place. benches/model.tcl appends the control block.
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp
