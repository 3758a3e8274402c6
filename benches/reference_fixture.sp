* AWAKE REFERENCE FILTER
* A second plf_filter with pd and pre held low, for the settled output level of the wake
* benches. Its operating point is read first, then refon = 0 turns it off for the transient.
.param refon = 1
Vdda_ref vdda_ref 0 {refon*vdd}
Biref_ref 0 iref_ref_src I = refon*100n*(temper+273.15)/300.15
Riref_ref iref_ref_src 0 100meg
Dclamp_ref iref_ref_src clamp_node bench_clamp
Viref_ref iref_ref_src iref_ref 0
Rfront_ref iin_ref 0 10meg
Cfront_ref iin_ref 0 1p
Viout_ref iout_ref iout_adc_ref 0
Xadc_ref iout_adc_ref iout_adc_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Rpd_ref pd_ref 0 1k
Rpdn_ref pd_n_ref vdda_ref 1k
Rpre_ref pre_ref 0 1k
Rpren_ref pre_n_ref vdda_ref 1k
xref vdda_ref 0 iref_ref iin_ref iout_ref code0 code1 code2 code3 code4 range pd_ref pd_n_ref pre_ref pre_n_ref plf_filter
