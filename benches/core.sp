pellogfilter core, fc and Q of plf_core alone at the code nearest 16 kHz, high range
* Bench sources carry the currents and vr that the blocks deliver at tt, code 9, high range,
* read from an operating point of the whole filter on the tune bench's setting (schematic).
* The DAC feeds 4 I into each diode of I.
.param i_loop = 377.5n
.param i_q = 166.7n
.param i_bias = 336.9n
.param i_input = 396.6n
.param v_ref = 0.6309

Vdda vdda 0 {vdd}
Vpd pd 0 0
Vpdn pd_n 0 {vdd}
Vpre pre 0 0
Vpren pre_n 0 {vdd}
Vpresetn preset_n 0 {vdd}

* TUNING AND BIAS
Ir vdda i_r {i_loop}
Ia vdda i_a {i_loop}
Ib vdda i_b {i_loop}
Iq vdda c1 {i_q}
Icore i_core 0 {i_bias}
Vr vr 0 {v_ref}
* precharge level, vr before its filter
Vvpre vpre 0 {v_ref}

* INPUT
* 400 nA bias through the front end's 10 MOhm and 1 pF, signal on top
Iinput vdda iin {i_input}
Rfront iin 0 10meg
Cfront iin 0 1p
Isig 0 iin dc 0 ac 1

* OUTPUT
* into a diode like the output mirror's input
Vout out out_diode 0
Xdiode out_diode out_diode vdda vdda sky130_fd_pr__pfet_01v8_lvt W=30 L=7 AD=8.7 AS=8.7 PD=60.58 PS=60.58

xdut vdda 0 pd pd_n pre pre_n preset_n iin out i_r i_a i_b c1 i_core vr vpre plf_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100 400k
let h = i(vout)
wrdata core.txt h
.endc
.end
