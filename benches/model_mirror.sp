pellogfilter model, plf_outmirror alone from I_C1 to the ADC's input mirror
* The bench sources carry I_C1 and the cascode bias that the block operating points gave at
* the code nearest 16 kHz. benches/model.tcl sets them and appends the control block.
Vdda vdda 0 {vdd}
Vpd pd 0 0
Vpdn pd_n 0 {vdd}
Vpre pre 0 0
Vpren pre_n 0 {vdd}

* STATE CURRENT AND CASCODE BIAS
Istate in 0 dc 0 ac 1
Iaux i_aux 0 0

* ADC INPUT MIRROR
Viout iout iout_adc 0
Xadc iout_adc iout_adc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

xdut vdda 0 pd pd_n pre pre_n i_aux in iout plf_outmirror
