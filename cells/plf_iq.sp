.subckt plf_iq vdda vss pd diode line code0_n code1_n code2_n code3_n code4_n i_q

* I_Q ARRAY
* A steering array on the DAC's line like the copies of I, built of the copies' own W0.42 L20
* unit, so I_Q = 1.75 I holds at every corner and no gate here carries I_Q. Each group takes
* 1.75 units for every unit of I. The fractions are stacks of two or four units in series,
* a half or a quarter unit each. Units of L12.3 gave the ratio 1.75 at ff_hot and up to 1.89 at
* ss_cold. The ratio sits above the ideal 1.40 because the core's loops raise Q by about a
* fifth (sky130 source slope factor). Whole units in parallel are one kit instance with m.
Xcopy_q_base copy_q_base_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5  ; 5.25 units, N0 = 3 units of I
Xcopy_q_base_quarter_0 copy_q_base_quarter_1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; quarter unit, 4 in series
Xcopy_q_base_quarter_1 copy_q_base_quarter_2 line copy_q_base_quarter_1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_base_quarter_2 copy_q_base_quarter_3 line copy_q_base_quarter_2 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_base_quarter_3 copy_q_base_mid line copy_q_base_quarter_3 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_base_top copy_q_base_drain diode copy_q_base_mid vdda sky130_fd_pr__pfet_01v8_lvt W=2.205 L=1 AD=0.6394 AS=0.6394 PD=4.99 PS=4.99  ; self-cascode top, 20 times the units' W/L
Xcopy_q_base_on i_q pd copy_q_base_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; switch in the drain, gate at pd
Xcopy_q_bit0 copy_q_bit0_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; 1.75 units
Xcopy_q_bit0_half_0 copy_q_bit0_half_1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; half unit, 2 in series
Xcopy_q_bit0_half_1 copy_q_bit0_mid line copy_q_bit0_half_1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_quarter_0 copy_q_bit0_quarter_1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; quarter unit, 4 in series
Xcopy_q_bit0_quarter_1 copy_q_bit0_quarter_2 line copy_q_bit0_quarter_1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_quarter_2 copy_q_bit0_quarter_3 line copy_q_bit0_quarter_2 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_quarter_3 copy_q_bit0_mid line copy_q_bit0_quarter_3 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_top copy_q_bit0_drain diode copy_q_bit0_mid vdda sky130_fd_pr__pfet_01v8_lvt W=0.735 L=1 AD=0.2131 AS=0.2131 PD=2.05 PS=2.05
Xcopy_q_bit0_on i_q code0_n copy_q_bit0_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit1 copy_q_bit1_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3  ; 3.5 units
Xcopy_q_bit1_half_0 copy_q_bit1_half_1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; half unit, 2 in series
Xcopy_q_bit1_half_1 copy_q_bit1_mid line copy_q_bit1_half_1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit1_top copy_q_bit1_drain diode copy_q_bit1_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.47 L=1 AD=0.4263 AS=0.4263 PD=3.52 PS=3.52
Xcopy_q_bit1_on i_q code1_n copy_q_bit1_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit2 copy_q_bit2_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=7 mult=7  ; 7 units
Xcopy_q_bit2_top copy_q_bit2_drain diode copy_q_bit2_mid vdda sky130_fd_pr__pfet_01v8_lvt W=2.94 L=1 AD=0.8526 AS=0.8526 PD=6.46 PS=6.46
Xcopy_q_bit2_on i_q code2_n copy_q_bit2_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit3 copy_q_bit3_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=14 mult=14  ; 14 units
Xcopy_q_bit3_top copy_q_bit3_drain diode copy_q_bit3_mid vdda sky130_fd_pr__pfet_01v8_lvt W=5.88 L=1 AD=1.705 AS=1.705 PD=12.34 PS=12.34
Xcopy_q_bit3_on i_q code3_n copy_q_bit3_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit4 copy_q_bit4_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=28 mult=28  ; 28 units
Xcopy_q_bit4_top copy_q_bit4_drain diode copy_q_bit4_mid vdda sky130_fd_pr__pfet_01v8_lvt W=11.76 L=1 AD=3.41 AS=3.41 PD=24.1 PS=24.1
Xcopy_q_bit4_on i_q code4_n copy_q_bit4_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* WIRE LOADS
Cw_i_q i_q vss 5f
.ends plf_iq
