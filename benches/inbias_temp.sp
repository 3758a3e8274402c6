pellogfilter flat input bias of plf_bias from -40 to 85 C
.include $ROOT/cells/plf_bias.sp

* SUPPLY AND CONTROL
Vdda vdda 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Rpd_n vdda pd_n 1k
Rpre pre 0 1k
Rpre_n vdda pre_n 1k
Rpreset preset 0 1k
Rpreset_n vdda preset_n 1k

* PTAT REFERENCE
* 100 nA at 27 C with 100 MOhm output resistance, clamped near 2 V for an open pin
Biref 0 iref_src I = 100n*(temper+273.15)/300.15
Riref iref_src 0 100meg
Dclamp iref_src clamp_node bench_clamp
Vclamp clamp_node 0 2.0
.model bench_clamp d(is=1e-15 n=1)
Viref iref_src iref 0

* LOADS
* i_inb drives the input-bias mirror's diode, the other outputs drive diodes of their own blocks,
* i_dac the DAC's PMOS line
Vinb inb_load i_inb 0
Xinb inb_load inb_load vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcore i_core i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xvc i_vc i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xauxin i_auxin i_auxin vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xauxout i_auxout i_auxout vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xdac i_dac i_dac vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58

Xbias vdda 0 iref pd pd_n pre pre_n preset preset_n ref i_dac i_core i_vc i_inb i_auxin i_auxout plf_bias

.control
set num_threads=1

* TEMPERATURE SWEEP
dc temp -40 85 1
let ibias = i(vinb)*1e9
meas dc ibias_m40_na find ibias at=-40
meas dc ibias_27_na find ibias at=27
meas dc ibias_85_na find ibias at=85

* WORST DEVIATION FROM 400 nA
let ibias_error_pct = 100*vecmax(abs(ibias - 400))/400
print ibias_error_pct
.endc
.end
