.subckt plf_iq vdda vss pd diode line code0_n code1_n code2_n code3_n code4_n i_q

* I_Q ARRAY
* A steering array on the DAC's line like the copies of I, with units of the same W at
* L12.3 against L20, so I_Q = 1.71 I from one stage and no gate here carries I_Q. The ratio
* is set above the ideal 1.40 because the core's loops raise Q by about a fifth (sky130
* source slope factor), and trimmed by the unit length to centre Q over the corners and the
* spread of the mismatch run. Each group's units are one kit instance with m, as in the DAC.
Xcopy_q_base copy_q_base_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3  ; unit W0.42 L12.3, N0 = 3 units on while awake
Xcopy_q_base_top copy_q_base_drain diode copy_q_base_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.6 AD=0.3654 AS=0.3654 PD=3.1 PS=3.1  ; self-cascode top, 20 times the units' W/L
Xcopy_q_base_on i_q pd copy_q_base_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; switch in the drain, gate at pd
Xcopy_q_bit0_0 copy_q_bit0_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_top copy_q_bit0_drain diode copy_q_bit0_mid vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xcopy_q_bit0_on i_q code0_n copy_q_bit0_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit1 copy_q_bit1_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
Xcopy_q_bit1_top copy_q_bit1_drain diode copy_q_bit1_mid vdda sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.6 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
Xcopy_q_bit1_on i_q code1_n copy_q_bit1_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit2 copy_q_bit2_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
Xcopy_q_bit2_top copy_q_bit2_drain diode copy_q_bit2_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.6 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
Xcopy_q_bit2_on i_q code2_n copy_q_bit2_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit3 copy_q_bit3_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
Xcopy_q_bit3_top copy_q_bit3_drain diode copy_q_bit3_mid vdda sky130_fd_pr__pfet_01v8_lvt W=3.36 L=0.6 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
Xcopy_q_bit3_on i_q code3_n copy_q_bit3_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_q_bit4 copy_q_bit4_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16  ; 16 units
Xcopy_q_bit4_top copy_q_bit4_drain diode copy_q_bit4_mid vdda sky130_fd_pr__pfet_01v8_lvt W=6.72 L=0.6 AD=1.9488 AS=1.9488 PD=14.02 PS=14.02
Xcopy_q_bit4_on i_q code4_n copy_q_bit4_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* WIRE LOADS
Cw_i_q i_q vss 5f
.ends plf_iq
