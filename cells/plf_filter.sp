.subckt plf_filter vdda vss iref iin iout code0 code1 code2 code3 code4 range pd pd_n pre pre_n
+ preset preset_n

* BIAS
xbias vdda vss iref pd pd_n pre pre_n preset preset_n ref i_dac i_core i_vc i_inb i_auxin i_auxout plf_bias
xvc vdda vss pd pd_n pre pre_n i_vc vr vp vpre plf_vc

* TUNING
xdac vdda vss pd pd_n pre pre_n preset_n code0 code1 code2 code3 code4 range ref i_dac line
+ i_r i_a i_b code0_n code1_n code2_n code3_n code4_n plf_dac
xiq vdda vss pd i_dac line code0_n code1_n code2_n code3_n code4_n c1 plf_iq

* SIGNAL PATH
xinbias vdda vss pd pd_n pre pre_n preset preset_n i_inb i_auxin iin plf_inbias
xcore vdda vss pd pd_n pre pre_n preset_n iin core_out i_r i_a i_b c1 i_core vr vpre plf_core
xoutmirror vdda vss pd pd_n pre pre_n i_auxout core_out iout plf_outmirror
.ends plf_filter
