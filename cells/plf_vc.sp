.subckt plf_vc vdda vss pd pd_n pre pre_n i_vc vr vp

* BIAS
XPin i_vc i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; mirror input, 250 nA
XPout vp i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 250 nA
XPoff i_vc pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* SELF-CASCODE
* The top device is one of the core follower's two input devices at half its current, so vp
* sits one follower shift above the inner node vc, and the reference follower returns vc to
* the loops. The bottom device is 1000 times weaker than the top, so vc is near 7 V_T and
* grows with temperature.
XMtop vp vp vc vc sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; follower replica, same density
XMbota vc vp mid vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; weak bottom device, two in series
XMbotb mid vp vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMoff vp pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* FILTER
* vr feeds only the followers' gates. Its noise above fc reaches I_C1 as I_C1 v_r / V_T,
* because the capacitors do not follow it, so vr sees the reference chain through a pole
* near 3 Hz. The series device runs in weak inversion at the gate voltage of a replica
* diode with 100 times its W/L, which carries about 1 nA from vp. Every device on vr sits
* in a well on vp, so no junction on vr is biased. The bypass closes during pre, and the
* precharge takes the unfiltered vp.
* A series device at zero gate-source voltage, some hundred gigaohms, left the operating
* point unsolved.
Xfilter vr filter_bias vp vp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; about 3 gigaohms at tt
Xreplica filter_bias filter_bias vp vp sky130_fd_pr__pfet_01v8_lvt W=4.2 L=2 AD=1.22 AS=1.22 PD=9.02 PS=9.02  ; replica diode, 100 times the series W/L
Xsink filter_bias sink_gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; 1/10 of the sink diode, about 1 nA
Xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 W=4.2 L=8 AD=1.22 AS=1.22 PD=9.02 PS=9.02
Xsink_source sink_gate i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; about 10 nA, one device, a chain node stops the slow-corner operating point
Xbypass vr pre vp vp sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; isolated p-well on vp, 0.2 us against the capacitor
Xcap vr vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100  ; 20 pF

* WIRE LOADS
Cw_vr vr vss 10f
Cw_vp vp vss 20f
Cw_vc vc vss 5f
Cw_filter_bias filter_bias vss 2f
Cw_sink_gate sink_gate vss 2f
.ends plf_vc
