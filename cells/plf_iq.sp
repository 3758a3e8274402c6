.subckt plf_iq vdda vss pd pd_n i_in i_q

* INPUT DIODE
* Every NMOS unit is 2 W4 L20 in series, every PMOS unit 4 W4 L20 lvt in series,
* each group under a self-cascode top device. I_Q = 1.67 I comes from units alone,
* 2 against 6 in the NMOS stage and 10 against 2 in the PMOS stage. The PMOS leg then
* carries only 0.33 I and the block draws 2.0 I. The ratio is set above the ideal 1.40
* because the core's loops raise Q by about a fifth (sky130 source slope factor).
Xin_0_0 in_0_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; NMOS unit, 160 um2 sets the ratio
Xin_0_1 in_mid i_in in_0_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_1_0 in_1_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_1_1 in_mid i_in in_1_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_2_0 in_2_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_2_1 in_mid i_in in_2_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_3_0 in_3_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_3_1 in_mid i_in in_3_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_4_0 in_4_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_4_1 in_mid i_in in_4_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_5_0 in_5_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_5_1 in_mid i_in in_5_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xin_top i_in i_in in_mid vss sky130_fd_pr__nfet_01v8 W=48 L=1 AD=13.92 AS=13.92 PD=96.58 PS=96.58  ; self-cascode top, 80 times the unit W/L
Xin_off i_in pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

* NMOS STAGE
Xleg_0_0 leg_0_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 2 units, 0.4 I
Xleg_0_1 leg_mid i_in leg_0_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_1_0 leg_1_0 i_in vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_1_1 leg_mid i_in leg_1_0 vss sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xleg_top pmirror i_in leg_mid vss sky130_fd_pr__nfet_01v8 W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* PMOS STAGE
Xpdiode_0_0 pdiode_0_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; PMOS unit, 320 um2 sets the ratio
Xpdiode_0_1 pdiode_0_1 pmirror pdiode_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_0_2 pdiode_0_2 pmirror pdiode_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_0_3 pdiode_mid pmirror pdiode_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_0 pdiode_1_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_1 pdiode_1_1 pmirror pdiode_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_2 pdiode_1_2 pmirror pdiode_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_1_3 pdiode_mid pmirror pdiode_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xpdiode_top pmirror pmirror pdiode_mid vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; self-cascode top, 160 times the unit W/L
Xout_0_0 out_0_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 10 units, 1.67 I
Xout_0_1 out_0_1 pmirror out_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_0_2 out_0_2 pmirror out_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_0_3 out_mid pmirror out_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_0 out_1_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_1 out_1_1 pmirror out_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_2 out_1_2 pmirror out_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_1_3 out_mid pmirror out_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_0 out_2_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_1 out_2_1 pmirror out_2_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_2 out_2_2 pmirror out_2_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_2_3 out_mid pmirror out_2_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_0 out_3_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_1 out_3_1 pmirror out_3_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_2 out_3_2 pmirror out_3_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_3_3 out_mid pmirror out_3_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_0 out_4_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_1 out_4_1 pmirror out_4_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_2 out_4_2 pmirror out_4_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_4_3 out_mid pmirror out_4_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_0 out_5_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_1 out_5_1 pmirror out_5_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_2 out_5_2 pmirror out_5_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_5_3 out_mid pmirror out_5_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_0 out_6_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_1 out_6_1 pmirror out_6_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_2 out_6_2 pmirror out_6_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_6_3 out_mid pmirror out_6_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_0 out_7_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_1 out_7_1 pmirror out_7_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_2 out_7_2 pmirror out_7_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_7_3 out_mid pmirror out_7_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_0 out_8_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_1 out_8_1 pmirror out_8_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_2 out_8_2 pmirror out_8_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_8_3 out_mid pmirror out_8_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_0 out_9_0 pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_1 out_9_1 pmirror out_9_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_2 out_9_2 pmirror out_9_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_9_3 out_mid pmirror out_9_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xout_top i_q pmirror out_mid vdda sky130_fd_pr__pfet_01v8_lvt W=80 L=1 AD=23.2 AS=23.2 PD=160.58 PS=160.58
Xpmirror_off pmirror pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; standard Vt, an lvt switch leaks 0.1 uA at ff_hot

* WIRE LOADS
Cw_i_in i_in vss 10f
Cw_pmirror pmirror vss 10f
Cw_in_mid in_mid vss 5f
Cw_out_mid out_mid vss 5f
.ends plf_iq
