.subckt plf_iq vdda vss pd pd_n pre pre_n i_in i_q

* INPUT DIODE
* Every NMOS unit is one W4 L20, every PMOS unit 2 W4 L20 lvt in series, each group
* under a self-cascode top device. I_Q = 1.67 I comes from units alone, 6 against 6 in
* the NMOS stage and 6 against 10 in the PMOS stage. The ratio is set above the ideal 1.40
* because the core's loops raise Q by about a fifth (sky130 source slope factor). Both
* stages carry I or more, so each gate settles in a few time constants of a 1:1 mirror.
Xin_0 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; NMOS unit, 80 um2 sets the ratio
Xin_1 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_2 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_3 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_4 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_5 in_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_top i_in i_in in_mid vss sky130_fd_pr__nfet_01v8 W=96 L=1 AD=27.84 AS=27.84 PD=192.58 PS=192.58  ; self-cascode top, 80 times the unit W/L
Xin_off i_in pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

* NMOS STAGE
Xleg_0 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 6 units, I
Xleg_1 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_2 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_3 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_4 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_5 leg_mid i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_top pmirror i_in leg_mid vss sky130_fd_pr__nfet_01v8 W=96 L=1 AD=27.84 AS=27.84 PD=192.58 PS=192.58

* PMOS STAGE
Xpdiode_0_0 pdiode_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; PMOS unit, 160 um2 sets the ratio
Xpdiode_0_1 pdiode_mid pmirror pdiode_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_0 pdiode_1 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_1 pdiode_mid pmirror pdiode_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_2_0 pdiode_2 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_2_1 pdiode_mid pmirror pdiode_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_3_0 pdiode_3 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_3_1 pdiode_mid pmirror pdiode_3 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_4_0 pdiode_4 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_4_1 pdiode_mid pmirror pdiode_4 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_5_0 pdiode_5 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_5_1 pdiode_mid pmirror pdiode_5 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_top pmirror pmirror pdiode_mid vdda sky130_fd_pr__pfet_01v8_lvt W=96 L=1 AD=27.84 AS=27.84 PD=192.58 PS=192.58  ; self-cascode top, 160 times the unit W/L
Xout_0_0 out_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 10 units, 1.67 I
Xout_0_1 out_mid pmirror out_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_0 out_1 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_1 out_mid pmirror out_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_0 out_2 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_1 out_mid pmirror out_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_0 out_3 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_1 out_mid pmirror out_3 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_0 out_4 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_1 out_mid pmirror out_4 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_0 out_5 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_1 out_mid pmirror out_5 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_0 out_6 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_1 out_mid pmirror out_6 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_0 out_7 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_1 out_mid pmirror out_7 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_0 out_8 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_1 out_mid pmirror out_8 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_0 out_9 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_1 out_mid pmirror out_9 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_top i_q pmirror out_mid vdda sky130_fd_pr__pfet_01v8_lvt W=160 L=1 AD=46.4 AS=46.4 PD=320.58 PS=320.58
Xpmirror_off pmirror pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; standard Vt, an lvt switch leaks 0.1 uA at ff_hot

* PRESET
* Each preset capacitor couples its diode node to a local copy of pd. Both plates sit at
* the same rail in power-down, so nothing leaks, and the step of the local line at wake
* moves the node most of the way to its working level at once. The diode then settles the
* last part in a few microseconds instead of slewing the whole swing on its own current.
* The ports pre and pre_n are unused here, because the sequencer lowers pd on the same
* clock edge that raises pre.
Xkick_up_p kick_up pd vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; local inverter, keeps the pd line free of the kick load
Xkick_up_n kick_up pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xkick_down_p kick_down pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; local inverter, keeps the pd line free of the kick load
Xkick_down_n kick_down pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xpreset_in i_in kick_up sky130_fd_pr__cap_mim_m3_1 W=30 L=30  ; 1.8 pF against the NMOS unit gates
Xpreset_p pmirror kick_down sky130_fd_pr__cap_mim_m3_1 W=36 L=36  ; 2.6 pF against the PMOS unit gates

* WIRE LOADS
Cw_i_in i_in vss 10f
Cw_pmirror pmirror vss 10f
Cw_in_mid in_mid vss 5f
Cw_leg_mid leg_mid vss 5f
Cw_out_mid out_mid vss 5f
Cw_kick_up kick_up vss 5f
Cw_kick_down kick_down vss 5f
.ends plf_iq
