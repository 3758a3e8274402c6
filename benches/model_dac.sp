pellogfilter model, plf_bias, plf_dac and plf_iq at every code and from power-down
* Each copy of I and I_Q runs into a source at the working voltage of its load, and each
* fixed bias into a source at its own, from the awake filter's operating point at the same
* corner. The copies' output resistance puts the error of this below 0.02%.
* pd and pre: with asleep at 1, pd falls at wake_at and pre rises with it; with asleep at 0
* pd is low from the start and pre holds the level of precharge. preset is high for the
* first 16 us of the wake-up, as the sequencer holds it at count 32, and low otherwise.
* benches/model.tcl sets the loads and appends the control block.
.param code = 0
.param high = 0
.param wake_at = 2u
.param asleep = 0
.param precharge = 0
.include $ROOT/benches/fixture.sp

* SUPPLY AND CONTROL
Vdda vdda 0 {vdd}
Vpd pd_src 0 pwl(0 {asleep*vdd} {wake_at} {asleep*vdd} {wake_at+5n} 0)
Vpdn pd_n_src 0 pwl(0 {(1-asleep)*vdd} {wake_at} {(1-asleep)*vdd} {wake_at+5n} {vdd})
Vpre pre_src 0 pwl(0 {(1-asleep)*precharge*vdd} {wake_at} {(1-asleep)*precharge*vdd} {wake_at+5n} {precharge*vdd})
Vpren pre_n_src 0 pwl(0 {(1-(1-asleep)*precharge)*vdd} {wake_at} {(1-(1-asleep)*precharge)*vdd} {wake_at+5n} {(1-precharge)*vdd})
Rpd pd_src pd 1k
Rpdn pd_n_src pd_n 1k
Rpre pre_src pre 1k
Rpren pre_n_src pre_n 1k
Vpreset preset_src 0 pwl(0 0 {wake_at} 0 {wake_at+5n} {asleep*vdd} {wake_at+16u} {asleep*vdd} {wake_at+16u+5n} 0)
Vpresetn preset_n_src 0 pwl(0 {vdd} {wake_at} {vdd} {wake_at+5n} {(1-asleep)*vdd} {wake_at+16u} {(1-asleep)*vdd} {wake_at+16u+5n} {vdd})
Rpreset preset_src preset 1k
Rpresetn preset_n_src preset_n 1k

* LOADS
Vload_r i_r 0 0
Vload_a i_a 0 0
Vload_b i_b 0 0
Vload_q c1 0 0
Vload_core i_core 0 0
Vload_vc i_vc 0 0
Vload_inb i_inb 0 0
Vload_auxin i_auxin 0 0
Vload_auxout i_auxout 0 0

xbias vdda 0 iref pd pd_n pre pre_n preset preset_n ref i_dac i_core i_vc i_inb i_auxin i_auxout plf_bias
xdac vdda 0 pd pd_n pre pre_n preset_n code0 code1 code2 code3 code4 range ref i_dac line
+ i_r i_a i_b code0_n code1_n code2_n code3_n code4_n plf_dac
xiq vdda 0 pd i_dac line code0_n code1_n code2_n code3_n code4_n c1 plf_iq
