* AWAKE FILTER
* plf_filter with pd, pre and preset held low through 1 kOhm, for the benches without the
* sequencer.
Vdda vdda 0 {vdd}
Vpd pd_src 0 0
Vpdn pd_n_src 0 {vdd}
Vpre pre_src 0 0
Vpren pre_n_src 0 {vdd}
Rpd pd_src pd 1k
Rpdn pd_n_src pd_n 1k
Rpre pre_src pre 1k
Rpren pre_n_src pre_n 1k
Vpreset preset_src 0 0
Vpresetn preset_n_src 0 {vdd}
Rpreset preset_src preset 1k
Rpresetn preset_n_src preset_n 1k
xdut vdda 0 iref iin iout code0 code1 code2 code3 code4 range pd pd_n pre pre_n preset preset_n
+ plf_filter
