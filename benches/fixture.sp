* SOURCES AND LOADS
* Shared by every bench. The bench sets code and range through .param code and .param high.

* PTAT reference, 100 nA at 27 C, 100 MOhm output resistance, clamp near 2 V for an open pin
Biref 0 iref_src I = 100n*(temper+273.15)/300.15
Riref iref_src 0 100meg
Dclamp iref_src clamp_node bench_clamp
Vclamp clamp_node 0 2.0
.model bench_clamp d(is=1e-15 n=1)
Viref iref_src iref 0

* front end, 10 MOhm in parallel with 1 pF
Rfront iin 0 10meg
Cfront iin 0 1p

* ADC input mirror
Viout iout iout_adc 0
Xadc iout_adc iout_adc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* code and range through 1 kOhm
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
Vcode0 code0_src 0 {bit0*vdd}
Vcode1 code1_src 0 {bit1*vdd}
Vcode2 code2_src 0 {bit2*vdd}
Vcode3 code3_src 0 {bit3*vdd}
Vcode4 code4_src 0 {bit4*vdd}
Vrange range_src 0 {high*vdd}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rrange range_src range 1k
