.subckt plf_dac vdda vss pd pd_n pre pre_n preset_n code0 code1 code2 code3 code4 range ref diode line
+ i_r i_a i_b code0_n code1_n code2_n code3_n code4_n

* CODE GATES
* NAND of each bit with pd_n, static CMOS with long channels, so they leak only picoamperes
* at ff_hot. In power-down every switch opens, so no unit's leakage reaches the outputs.
* The inverted bits also drive the switches of plf_iq.
Xcode0_p code0_n code0 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode0_pd code0_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode0_n code0_n code0 code0_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode0_npd code0_mid pd_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode1_p code1_n code1 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode1_pd code1_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode1_n code1_n code1 code1_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode1_npd code1_mid pd_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode2_p code2_n code2 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode2_pd code2_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode2_n code2_n code2 code2_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode2_npd code2_mid pd_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode3_p code3_n code3 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode3_pd code3_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode3_n code3_n code3 code3_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode3_npd code3_mid pd_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode4_p code4_n code4 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode4_pd code4_n pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode4_n code4_n code4 code4_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcode4_npd code4_mid pd_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xrange_p range_n range vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xrange_n range_n range vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* UNITS
* Each group of equal units in parallel is one kit instance with m, which spares the clocked
* benches some 470 devices. mult scales the kit's mismatch to the sum of the units.

* REFERENCE DIODE
* Every copy of I and I_Q is a steering array on this one line, and the line carries a fixed
* 400 nA from plf_bias at every code and in both ranges. No gate line therefore carries I
* itself, and the line starts at the same pace at every setting. Every unit is a W0.42 L20
* bottom, the same as the copies' units, so the narrow-width shift of the threshold cancels
* at every corner, under a self-cascode top with 20 times the W/L of its units.
* RATIO SET: 50 units in the high range set I_LSB to 8 nA at tt.
Xref ref_mid diode vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=50 mult=50  ; 50 units
Xref_top diode diode ref_mid vdda sky130_fd_pr__pfet_01v8_lvt W=21 L=1 AD=6.09 AS=6.09 PD=42.58 PS=42.58  ; self-cascode top of the 50
Xdiode_off diode pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; standard Vt, an lvt switch leaks 0.1 uA at ff_hot

* NOISE FILTER
* The copies' line follows the diode through a pseudo-resistor of some 60 MOhm at tt, which
* with the copies' gates puts a pole of a few hundred hertz on the noise of iref and the
* line's sink. The series device runs in weak inversion at the gate voltage of a replica with
* ten times its W/L that carries 5 nA from the diode, 1.2% of the line's current. No DC
* current flows through the series device, and both sit in an n-well tied to the diode, so
* no junction on the filtered side pulls the line. A chain of devices in series was tried
* and dropped: its inner nodes lag the line through pre and pull it by 0.2% after.
* The filter is shorted while pre is high, so the line starts with the diode.
Xfilter line filter_bias diode diode sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; series device, weak inversion
Xfilter_replica filter_bias filter_bias diode diode sky130_fd_pr__pfet_01v8_lvt W=4.2 L=20 AD=1.218 AS=1.218 PD=9.98 PS=9.98  ; ten times the W/L
Xfilter_sink filter_bias ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; about 5 nA, a tenth of a plf_bias unit
Xbypass_p line pre_n diode diode sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; shorts the filter during pre, lvt for 0.9 V at ss_cold, small against charge injection
Xbypass_n line pre diode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.42 PS=1.42
Xline_off line pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* LOW RANGE
* 144 more unit widths join the diode, so I_LSB falls by 3.9. They are W0.42 L5 units, four
* unit widths each in a quarter of the gate area, so the line keeps its pace in the low
* range. Their gates go to vdda in the high range.
Xlow low_mid low_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=36 mult=36  ; four unit widths at a quarter of the length, 36 in all
Xlow_top diode low_gate low_mid vdda sky130_fd_pr__pfet_01v8_lvt W=60.5 L=1 AD=17.55 AS=17.55 PD=121.6 PS=121.6
Xlow_join_p low_gate range diode vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; joins the gates in the low range, wide for 12 pF at ss_cold
Xlow_join_n low_gate range_n diode vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xlow_park low_gate range_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; parks them in the high range

* LINE BOOST
* The line carries some 13 pF of copy gates, which 400 nA slews by 0.75 V in 25 us at
* ss_cold. It starts only once ref is up, and after pre it follows the diode through the
* filter's milliseconds, so it must be settled when pre falls. While preset is high, over
* the first half of pre, these two units for every diode unit take twice the diode's current
* from plf_bias, at the diode's own density, so the line moves three times as fast to the
* level it keeps. The second half runs at the awake density, so the diode's small loads (the
* filter's replica) share no current with the boost when pre falls, and the kick of the boost
* switches on ref is over before the filter takes the line.
Xboost boost_mid diode vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=100 mult=100  ; twice the diode's 50
Xboost_top boost_drain diode boost_mid vdda sky130_fd_pr__pfet_01v8_lvt W=42 L=1 AD=12.18 AS=12.18 PD=84.58 PS=84.58  ; twice the diode's top
Xboost_low boost_low_mid low_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=72 mult=72  ; twice the low range's 36
Xboost_low_top boost_drain low_gate boost_low_mid vdda sky130_fd_pr__pfet_01v8_lvt W=121 L=1 AD=35.1 AS=35.1 PD=243.2 PS=243.2
Xboost_switch diode preset_n boost_drain vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; on while preset is high

* COPIES OF I
* One steering array for each copy, N0 = 3 base units and the five bits, so a copy's
* current changes with the code while its gate line does not. Each copy carries 4 I into a
* core diode of four times the W/L, so every unit of I is four units here. Each group is its
* units under one self-cascode top, with a switch in its drain. An off group's drain floats
* to vdda and passes no current, so the line's load and the other groups stay as they are.
* Each copy drains straight into its loop diode whenever awake, through pre as well, so the
* diodes are at their working level when pre falls and no copy's drain moves then.

Xcopy_r_base copy_r_base_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12  ; unit W0.42 L20, N0 = 3 units, four to a unit of I
Xcopy_r_base_top copy_r_base_drain diode copy_r_base_mid vdda sky130_fd_pr__pfet_01v8_lvt W=5.04 L=1 AD=1.4616 AS=1.4616 PD=10.66 PS=10.66  ; self-cascode top, 20 times the units' W/L
Xcopy_r_base_on i_r pd copy_r_base_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; switch in the drain, gate at pd
Xcopy_r_bit0 copy_r_bit0_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4  ; 4 units
Xcopy_r_bit0_top copy_r_bit0_drain diode copy_r_bit0_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
Xcopy_r_bit0_on i_r code0_n copy_r_bit0_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_r_bit1 copy_r_bit1_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8  ; 8 units
Xcopy_r_bit1_top copy_r_bit1_drain diode copy_r_bit1_mid vdda sky130_fd_pr__pfet_01v8_lvt W=3.36 L=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
Xcopy_r_bit1_on i_r code1_n copy_r_bit1_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_r_bit2 copy_r_bit2_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16  ; 16 units
Xcopy_r_bit2_top copy_r_bit2_drain diode copy_r_bit2_mid vdda sky130_fd_pr__pfet_01v8_lvt W=6.72 L=1 AD=1.9488 AS=1.9488 PD=14.02 PS=14.02
Xcopy_r_bit2_on i_r code2_n copy_r_bit2_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_r_bit3 copy_r_bit3_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=32 mult=32  ; 32 units
Xcopy_r_bit3_top copy_r_bit3_drain diode copy_r_bit3_mid vdda sky130_fd_pr__pfet_01v8_lvt W=13.44 L=1 AD=3.8976 AS=3.8976 PD=27.46 PS=27.46
Xcopy_r_bit3_on i_r code3_n copy_r_bit3_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_r_bit4 copy_r_bit4_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=64 mult=64  ; 64 units
Xcopy_r_bit4_top copy_r_bit4_drain diode copy_r_bit4_mid vdda sky130_fd_pr__pfet_01v8_lvt W=26.88 L=1 AD=7.7952 AS=7.7952 PD=54.34 PS=54.34
Xcopy_r_bit4_on i_r code4_n copy_r_bit4_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xcopy_a_base copy_a_base_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12
Xcopy_a_base_top copy_a_base_drain diode copy_a_base_mid vdda sky130_fd_pr__pfet_01v8_lvt W=5.04 L=1 AD=1.4616 AS=1.4616 PD=10.66 PS=10.66
Xcopy_a_base_on i_a pd copy_a_base_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_a_bit0 copy_a_bit0_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4  ; 4 units
Xcopy_a_bit0_top copy_a_bit0_drain diode copy_a_bit0_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
Xcopy_a_bit0_on i_a code0_n copy_a_bit0_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_a_bit1 copy_a_bit1_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8  ; 8 units
Xcopy_a_bit1_top copy_a_bit1_drain diode copy_a_bit1_mid vdda sky130_fd_pr__pfet_01v8_lvt W=3.36 L=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
Xcopy_a_bit1_on i_a code1_n copy_a_bit1_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_a_bit2 copy_a_bit2_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16  ; 16 units
Xcopy_a_bit2_top copy_a_bit2_drain diode copy_a_bit2_mid vdda sky130_fd_pr__pfet_01v8_lvt W=6.72 L=1 AD=1.9488 AS=1.9488 PD=14.02 PS=14.02
Xcopy_a_bit2_on i_a code2_n copy_a_bit2_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_a_bit3 copy_a_bit3_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=32 mult=32  ; 32 units
Xcopy_a_bit3_top copy_a_bit3_drain diode copy_a_bit3_mid vdda sky130_fd_pr__pfet_01v8_lvt W=13.44 L=1 AD=3.8976 AS=3.8976 PD=27.46 PS=27.46
Xcopy_a_bit3_on i_a code3_n copy_a_bit3_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_a_bit4 copy_a_bit4_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=64 mult=64  ; 64 units
Xcopy_a_bit4_top copy_a_bit4_drain diode copy_a_bit4_mid vdda sky130_fd_pr__pfet_01v8_lvt W=26.88 L=1 AD=7.7952 AS=7.7952 PD=54.34 PS=54.34
Xcopy_a_bit4_on i_a code4_n copy_a_bit4_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xcopy_b_base copy_b_base_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12
Xcopy_b_base_top copy_b_base_drain diode copy_b_base_mid vdda sky130_fd_pr__pfet_01v8_lvt W=5.04 L=1 AD=1.4616 AS=1.4616 PD=10.66 PS=10.66
Xcopy_b_base_on i_b pd copy_b_base_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_b_bit0 copy_b_bit0_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4  ; 4 units
Xcopy_b_bit0_top copy_b_bit0_drain diode copy_b_bit0_mid vdda sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
Xcopy_b_bit0_on i_b code0_n copy_b_bit0_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_b_bit1 copy_b_bit1_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8  ; 8 units
Xcopy_b_bit1_top copy_b_bit1_drain diode copy_b_bit1_mid vdda sky130_fd_pr__pfet_01v8_lvt W=3.36 L=1 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
Xcopy_b_bit1_on i_b code1_n copy_b_bit1_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_b_bit2 copy_b_bit2_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16  ; 16 units
Xcopy_b_bit2_top copy_b_bit2_drain diode copy_b_bit2_mid vdda sky130_fd_pr__pfet_01v8_lvt W=6.72 L=1 AD=1.9488 AS=1.9488 PD=14.02 PS=14.02
Xcopy_b_bit2_on i_b code2_n copy_b_bit2_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_b_bit3 copy_b_bit3_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=32 mult=32  ; 32 units
Xcopy_b_bit3_top copy_b_bit3_drain diode copy_b_bit3_mid vdda sky130_fd_pr__pfet_01v8_lvt W=13.44 L=1 AD=3.8976 AS=3.8976 PD=27.46 PS=27.46
Xcopy_b_bit3_on i_b code3_n copy_b_bit3_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xcopy_b_bit4 copy_b_bit4_mid line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=64 mult=64  ; 64 units
Xcopy_b_bit4_top copy_b_bit4_drain diode copy_b_bit4_mid vdda sky130_fd_pr__pfet_01v8_lvt W=26.88 L=1 AD=7.7952 AS=7.7952 PD=54.34 PS=54.34
Xcopy_b_bit4_on i_b code4_n copy_b_bit4_drain vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* PRESET
* From vss a loop diode node climbs some 0.8 V on its own copy, which at the low range's
* code 0 at ss_cold (4 I near 20 nA) costs about 40 us a pF of gate. While preset is high,
* over the first half of pre, the base group and the three low bits of every copy each have
* a preset group of as many units at an eighth of the length beside them, about eight times
* their current (ten at ss_cold), joined to the group's drain ahead of its code switch. The
* preset is thus a copy of the selected units, eight times the copy at code 0 and some 2.4
* times at code 31, where the diodes need no help and eight times would put some 9 uA into
* each diode, twice what a follower's shunt sinks. For the second half of pre each diode
* node settles on its own copy alone. The units add some 4% to the line's gate area, and each
* preset group's drain floats to vdda once its switch opens, so it draws nothing awake.

Xpreset_r_base preset_r_base line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12  ; W0.42 L2.5, an eighth of the length for about eight times the current
Xpreset_r_base_on copy_r_base_drain preset_n preset_r_base vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; on while preset is high, standard Vt for pA leakage when off
Xpreset_r_bit0 preset_r_bit0 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
Xpreset_r_bit0_on copy_r_bit0_drain preset_n preset_r_bit0 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_r_bit1 preset_r_bit1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
Xpreset_r_bit1_on copy_r_bit1_drain preset_n preset_r_bit1 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_r_bit2 preset_r_bit2 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16
Xpreset_r_bit2_on copy_r_bit2_drain preset_n preset_r_bit2 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xpreset_a_base preset_a_base line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12
Xpreset_a_base_on copy_a_base_drain preset_n preset_a_base vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_a_bit0 preset_a_bit0 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
Xpreset_a_bit0_on copy_a_bit0_drain preset_n preset_a_bit0 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_a_bit1 preset_a_bit1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
Xpreset_a_bit1_on copy_a_bit1_drain preset_n preset_a_bit1 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_a_bit2 preset_a_bit2 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16
Xpreset_a_bit2_on copy_a_bit2_drain preset_n preset_a_bit2 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xpreset_b_base preset_b_base line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=12 mult=12
Xpreset_b_base_on copy_b_base_drain preset_n preset_b_base vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_b_bit0 preset_b_bit0 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
Xpreset_b_bit0_on copy_b_bit0_drain preset_n preset_b_bit0 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_b_bit1 preset_b_bit1 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
Xpreset_b_bit1_on copy_b_bit1_drain preset_n preset_b_bit1 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpreset_b_bit2 preset_b_bit2 line vdda vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=16 mult=16
Xpreset_b_bit2_on copy_b_bit2_drain preset_n preset_b_bit2 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* POWER DOWN
* Every copy's switches are open in power-down, so each loop diode node is tied to vss, or
* at -40 C it floats up and the product devices conduct from the parked output mirror.
Xsleep_r i_r pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; standard Vt, some pA awake against 4 I of 24 nA or more
Xsleep_a i_a pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
Xsleep_b i_b pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* WIRE LOADS
Cw_diode diode vss 20f
Cw_line line vss 30f
Cw_filter_bias filter_bias vss 2f
Cw_low_gate low_gate vss 10f
Cw_i_r i_r vss 10f
Cw_i_a i_a vss 10f
Cw_i_b i_b vss 10f
Cw_preset_r_base preset_r_base vss 2f
Cw_preset_r_bit0 preset_r_bit0 vss 2f
Cw_preset_r_bit1 preset_r_bit1 vss 2f
Cw_preset_r_bit2 preset_r_bit2 vss 2f
Cw_preset_a_base preset_a_base vss 2f
Cw_preset_a_bit0 preset_a_bit0 vss 2f
Cw_preset_a_bit1 preset_a_bit1 vss 2f
Cw_preset_a_bit2 preset_a_bit2 vss 2f
Cw_preset_b_base preset_b_base vss 2f
Cw_preset_b_bit0 preset_b_bit0 vss 2f
Cw_preset_b_bit1 preset_b_bit1 vss 2f
Cw_preset_b_bit2 preset_b_bit2 vss 2f
.ends plf_dac
