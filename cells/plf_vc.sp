.subckt plf_vc vdda vss pd pd_n i_vc vr

* BIAS
XPin i_vc i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; mirror input, 250 nA
XPout vr i_vc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; same as the followers' sources
XPoff i_vc pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* SELF-CASCODE
* The top device copies the core's follower and its current, so vr sits one follower shift
* above the inner node vc, and the reference follower returns vc to the loops. The bottom
* device is 1000 times weaker than the top, so vc is near 7 V_T and grows with temperature.
XMtopa vr vr vc vc sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; follower replica
XMtopb vr vr vc vc sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XMbota vc vr mid vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; weak bottom device, two in series
XMbotb mid vr vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMoff vr pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* WIRE LOADS
Cw_vr vr vss 20f
Cw_vc vc vss 5f
.ends plf_vc
