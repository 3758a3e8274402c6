.subckt plf_vc vdda vss pd pd_n pre pre_n i_vc vr vp vpre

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

* PRECHARGE LEVEL
* C1 and C2 are parked at vdda and during pre give some 60 pF of charge to this copy of the
* self-cascode, not to vp, so vr takes the level of vp undisturbed when pre falls. It holds
* eight units of the self-cascode at about eight times the current, so it sits near the level
* of vp and sinks the capacitors' charge in a few us. Its source is one short device, as C1
* and C2 need only come close. It draws current only while pre is high.
XPpre vpre_source i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; about 2 uA, short for little load on i_vc
XPpre_switch vpre pre_n vpre_source vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; on during pre only
XMpre_top vpre vpre vpre_c vpre_c sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=8 mult=8  ; eight tops, own p-well as Mtop
XMpre_bota vpre_c vpre vpre_mid vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMpre_botb vpre_mid vpre vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMpre_off vpre pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* BOOST OF VP DURING PRE
* At ss_cold i_vc starts late in pre, and vp alone would charge the 20 pF of vr from 250 nA.
* A second copy of eight units joins vp through a switch while pre is high, so vr reaches
* the level of vp within a few us. The copy sits at vp's level, so the switch carries only
* vr's charge and opens with almost no voltage across it. Low-Vt devices conduct at 0.7 V
* on 1.62 V. By estimate their leakage into the 250 nA diode of vp moves it by 0.1 mV.
XPboost vp_boost_source i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=8 mult=8  ; eight sources, 2 uA
XPboost_switch vp_boost pre_n vp_boost_source vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; on during pre only
XMboost_top vp_boost vp_boost vp_boost_c vp_boost_c sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=8 mult=8  ; eight tops, own p-well as Mtop
XMboost_bota vp_boost_c vp_boost vp_boost_mid vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMboost_botb vp_boost_mid vp_boost vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMboost_off vp_boost pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMjoin_n vp pre vp_boost vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; joins the copy to vp during pre
XMjoin_p vp pre_n vp_boost vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* WIRE LOADS
Cw_vr vr vss 10f
Cw_vp vp vss 20f
Cw_vc vc vss 5f
Cw_vpre vpre vss 20f
Cw_vp_boost vp_boost vss 20f
Cw_filter_bias filter_bias vss 2f
Cw_sink_gate sink_gate vss 2f
.ends plf_vc
