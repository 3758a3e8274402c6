pellogfilter model, plf_core alone at every code of both ranges
* Bench sources carry the copies of I and I_Q, the core bias, vr, vpre and the input bias that
* the block operating points gave at the same code and corner. benches/model.tcl sets them
* and appends the control block. The DAC feeds 4 I into each diode of I.
Vdda vdda 0 {vdd}
Vpd pd 0 0
Vpdn pd_n 0 {vdd}
Vpre pre 0 0
Vpren pre_n 0 {vdd}
Vpresetn preset_n 0 {vdd}

* TUNING AND BIAS
Ir vdda i_r 0
Ia vdda i_a 0
Ib vdda i_b 0
Iq vdda c1 0
Icore i_core 0 0
Vr vr 0 0
Vvpre vpre 0 0

* INPUT
* input bias through the front end's 10 MOhm and 1 pF, signal on top
Iinput vdda iin 0
Rfront iin 0 10meg
Cfront iin 0 1p
Isig 0 iin dc 0 ac 1

* OUTPUT
* into a diode like the output mirror's input
Vout out out_diode 0
Xdiode out_diode out_diode vdda vdda sky130_fd_pr__pfet_01v8_lvt W=30 L=7 AD=8.7 AS=8.7 PD=60.58 PS=60.58

xdut vdda 0 pd pd_n pre pre_n preset_n iin out i_r i_a i_b c1 i_core vr vpre plf_core
