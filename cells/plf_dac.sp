.subckt plf_dac vdda vss pd pd_n pre pre_n code0 code1 code2 code3 code4 range i_dac i_r i_a i_b i_q

* CODE INVERTERS
* Static CMOS with long channels, so they leak only picoamperes at ff_hot.
Xcode0_p code0_n code0 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xcode1_p code1_n code1 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xcode2_p code2_n code2 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xcode3_p code3_n code3 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode3_n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xcode4_p code4_n code4 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode4_n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58
Xrange_p range_n range vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xrange_n range_n range vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* REFERENCE DIODE
* Every unit is a W2 L8 bottom device under a shared top device with 20 times its W/L
* per unit. The self-cascode holds the unit current within 1% over its drain range, so the
* reference diode and the units agree without a bias line.
* RATIO SET: the 15 reference units below against one unit per LSB set I_LSB to
* i_dac/15, 6.4 nA from 96 nA delivered. Add or remove units here to move I_LSB by 7% a unit.
* The ratio is above the ideal 5.85 nA because the core's source slope factor lowers fc.
Xref_0 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; unit, long for low output conductance
Xref_1 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_2 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_3 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_4 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_5 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_6 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_7 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_8 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_9 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_10 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_11 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_12 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_13 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_14 ref_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xref_top i_dac i_dac ref_mid vss sky130_fd_pr__nfet_01v8 W=75 L=1 AD=21.75 AS=21.75 PD=150.58 PS=150.58
Xref_off i_dac pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

* LOW RANGE
* 45 more units join the reference diode, so I_LSB falls by four.
Xlow_0 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_1 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_2 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_3 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_4 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_5 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_6 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_7 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_8 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_9 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_10 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_11 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_12 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_13 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_14 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_15 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_16 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_17 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_18 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_19 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_20 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_21 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_22 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_23 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_24 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_25 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_26 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_27 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_28 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_29 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_30 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_31 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_32 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_33 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_34 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_35 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_36 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_37 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_38 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_39 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_40 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_41 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_42 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_43 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_44 low_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xlow_top low_drain i_dac low_mid vss sky130_fd_pr__nfet_01v8 W=225 L=1 AD=65.25 AS=65.25 PD=450.58 PS=450.58
Xlow_switch i_dac range_n low_drain vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; closed in the low range

* UNIT ARRAY
* Off units steer into the dump diode, which sits near the sum node, so every unit keeps
* its current and no switch turns a unit's gate off.
Xbase_0 base_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 5 units
Xbase_1 base_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbase_2 base_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbase_3 base_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbase_4 base_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbase_top base_drain i_dac base_mid vss sky130_fd_pr__nfet_01v8 W=25 L=1 AD=7.25 AS=7.25 PD=50.58 PS=50.58
Xbase_on sum pd_n base_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; always on, matches the bit switches

Xbit0_0 bit0_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 1 unit
Xbit0_top bit0_drain i_dac bit0_mid vss sky130_fd_pr__nfet_01v8 W=5 L=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
Xbit0_on sum code0 bit0_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; steering switch, gate at vdda when on
Xbit0_dump dump code0_n bit0_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xbit1_0 bit1_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 2 units
Xbit1_1 bit1_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit1_top bit1_drain i_dac bit1_mid vss sky130_fd_pr__nfet_01v8 W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
Xbit1_on sum code1 bit1_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xbit1_dump dump code1_n bit1_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xbit2_0 bit2_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 4 units
Xbit2_1 bit2_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit2_2 bit2_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit2_3 bit2_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit2_top bit2_drain i_dac bit2_mid vss sky130_fd_pr__nfet_01v8 W=20 L=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xbit2_on sum code2 bit2_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xbit2_dump dump code2_n bit2_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xbit3_0 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 8 units
Xbit3_1 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_2 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_3 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_4 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_5 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_6 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_7 bit3_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit3_top bit3_drain i_dac bit3_mid vss sky130_fd_pr__nfet_01v8 W=40 L=1 AD=11.6 AS=11.6 PD=80.58 PS=80.58
Xbit3_on sum code3 bit3_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xbit3_dump dump code3_n bit3_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xbit4_0 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 16 units
Xbit4_1 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_2 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_3 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_4 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_5 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_6 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_7 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_8 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_9 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_10 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_11 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_12 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_13 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_14 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_15 bit4_mid i_dac vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xbit4_top bit4_drain i_dac bit4_mid vss sky130_fd_pr__nfet_01v8 W=80 L=1 AD=23.2 AS=23.2 PD=160.58 PS=160.58
Xbit4_on sum code4 bit4_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xbit4_dump dump code4_n bit4_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* DUMP
Xdump dump dump vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; same W/L as the sum diode, so dump sits near sum
Xdump_off dump pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; standard Vt, an lvt switch leaks 0.1 uA at ff_hot

* OUTPUT COPIES
* The sum diode and the I_Q copy are 4 in series by 2 in parallel of W4 L20 lvt, 640 um2,
* under a self-cascode top device. The copies for the core's diodes are four times that.
* Q rests on the copies' ratios.
Xsum_0_0 sum_0_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; long lvt, near strong inversion at the top code
Xsum_0_1 sum_0_1 sum sum_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_0_2 sum_0_2 sum sum_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_0_3 sum_mid sum sum_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_1_0 sum_1_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_1_1 sum_1_1 sum sum_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_1_2 sum_1_2 sum sum_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_1_3 sum_mid sum sum_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsum_top sum sum sum_mid vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; self-cascode top, 80 times the string W/L

Xcopy_r_0_0 copy_r_0_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; eight strings, 4 I for the diodes of 4 I in the core
Xcopy_r_0_1 copy_r_0_1 sum copy_r_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_0_2 copy_r_0_2 sum copy_r_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_0_3 copy_r_mid sum copy_r_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_1_0 copy_r_1_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_1_1 copy_r_1_1 sum copy_r_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_1_2 copy_r_1_2 sum copy_r_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_1_3 copy_r_mid sum copy_r_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_2_0 copy_r_2_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_2_1 copy_r_2_1 sum copy_r_2_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_2_2 copy_r_2_2 sum copy_r_2_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_2_3 copy_r_mid sum copy_r_2_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_3_0 copy_r_3_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_3_1 copy_r_3_1 sum copy_r_3_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_3_2 copy_r_3_2 sum copy_r_3_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_3_3 copy_r_mid sum copy_r_3_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_4_0 copy_r_4_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_4_1 copy_r_4_1 sum copy_r_4_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_4_2 copy_r_4_2 sum copy_r_4_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_4_3 copy_r_mid sum copy_r_4_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_5_0 copy_r_5_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_5_1 copy_r_5_1 sum copy_r_5_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_5_2 copy_r_5_2 sum copy_r_5_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_5_3 copy_r_mid sum copy_r_5_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_6_0 copy_r_6_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_6_1 copy_r_6_1 sum copy_r_6_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_6_2 copy_r_6_2 sum copy_r_6_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_6_3 copy_r_mid sum copy_r_6_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_7_0 copy_r_7_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_7_1 copy_r_7_1 sum copy_r_7_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_7_2 copy_r_7_2 sum copy_r_7_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_7_3 copy_r_mid sum copy_r_7_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_r_top i_r sum copy_r_mid vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58  ; self-cascode top, 80 times the string W/L

Xcopy_a_0_0 copy_a_0_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; eight strings, 4 I for the diodes of 4 I in the core
Xcopy_a_0_1 copy_a_0_1 sum copy_a_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_0_2 copy_a_0_2 sum copy_a_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_0_3 copy_a_mid sum copy_a_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_1_0 copy_a_1_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_1_1 copy_a_1_1 sum copy_a_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_1_2 copy_a_1_2 sum copy_a_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_1_3 copy_a_mid sum copy_a_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_2_0 copy_a_2_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_2_1 copy_a_2_1 sum copy_a_2_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_2_2 copy_a_2_2 sum copy_a_2_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_2_3 copy_a_mid sum copy_a_2_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_3_0 copy_a_3_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_3_1 copy_a_3_1 sum copy_a_3_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_3_2 copy_a_3_2 sum copy_a_3_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_3_3 copy_a_mid sum copy_a_3_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_4_0 copy_a_4_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_4_1 copy_a_4_1 sum copy_a_4_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_4_2 copy_a_4_2 sum copy_a_4_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_4_3 copy_a_mid sum copy_a_4_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_5_0 copy_a_5_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_5_1 copy_a_5_1 sum copy_a_5_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_5_2 copy_a_5_2 sum copy_a_5_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_5_3 copy_a_mid sum copy_a_5_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_6_0 copy_a_6_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_6_1 copy_a_6_1 sum copy_a_6_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_6_2 copy_a_6_2 sum copy_a_6_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_6_3 copy_a_mid sum copy_a_6_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_7_0 copy_a_7_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_7_1 copy_a_7_1 sum copy_a_7_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_7_2 copy_a_7_2 sum copy_a_7_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_7_3 copy_a_mid sum copy_a_7_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_a_top i_a sum copy_a_mid vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58  ; self-cascode top, 80 times the string W/L

Xcopy_b_0_0 copy_b_0_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; eight strings, 4 I for the diodes of 4 I in the core
Xcopy_b_0_1 copy_b_0_1 sum copy_b_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_0_2 copy_b_0_2 sum copy_b_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_0_3 copy_b_mid sum copy_b_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_1_0 copy_b_1_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_1_1 copy_b_1_1 sum copy_b_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_1_2 copy_b_1_2 sum copy_b_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_1_3 copy_b_mid sum copy_b_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_2_0 copy_b_2_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_2_1 copy_b_2_1 sum copy_b_2_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_2_2 copy_b_2_2 sum copy_b_2_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_2_3 copy_b_mid sum copy_b_2_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_3_0 copy_b_3_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_3_1 copy_b_3_1 sum copy_b_3_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_3_2 copy_b_3_2 sum copy_b_3_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_3_3 copy_b_mid sum copy_b_3_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_4_0 copy_b_4_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_4_1 copy_b_4_1 sum copy_b_4_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_4_2 copy_b_4_2 sum copy_b_4_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_4_3 copy_b_mid sum copy_b_4_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_5_0 copy_b_5_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_5_1 copy_b_5_1 sum copy_b_5_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_5_2 copy_b_5_2 sum copy_b_5_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_5_3 copy_b_mid sum copy_b_5_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_6_0 copy_b_6_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_6_1 copy_b_6_1 sum copy_b_6_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_6_2 copy_b_6_2 sum copy_b_6_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_6_3 copy_b_mid sum copy_b_6_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_7_0 copy_b_7_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_7_1 copy_b_7_1 sum copy_b_7_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_7_2 copy_b_7_2 sum copy_b_7_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_7_3 copy_b_mid sum copy_b_7_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_b_top i_b sum copy_b_mid vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58  ; self-cascode top, 80 times the string W/L

Xcopy_q_0_0 copy_q_0_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; long lvt, near strong inversion at the top code
Xcopy_q_0_1 copy_q_0_1 sum copy_q_0_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_0_2 copy_q_0_2 sum copy_q_0_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_0_3 copy_q_mid sum copy_q_0_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_1_0 copy_q_1_0 sum vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_1_1 copy_q_1_1 sum copy_q_1_0 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_1_2 copy_q_1_2 sum copy_q_1_1 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_1_3 copy_q_mid sum copy_q_1_2 vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xcopy_q_top i_q sum copy_q_mid vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; self-cascode top, 80 times the string W/L

Xsum_off sum pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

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
Xpreset_ref i_dac kick_up sky130_fd_pr__cap_mim_m3_1 W=32 L=32  ; 2 pF against the unit gates
Xpreset_sum sum kick_down sky130_fd_pr__cap_mim_m3_1 W=40 L=40  ; 3.2 pF against the copy gates

* WIRE LOADS
Cw_i_dac i_dac vss 20f
Cw_sum sum vss 20f
Cw_dump dump vss 10f
Cw_low_drain low_drain vss 5f
Cw_kick_up kick_up vss 5f
Cw_kick_down kick_down vss 5f
.ends plf_dac
