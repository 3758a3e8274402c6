.subckt plf_bias vdda vss iref pd pd_n pre pre_n preset preset_n ref i_dac i_core i_vc i_inb i_auxin i_auxout

* REFERENCE INPUT
* Every NMOS mirror unit is a self-cascode pair: a W4 L2 bottom device under a W20 L0.5 top
* device twenty times stronger, so the output holds within 1% from 0.4 to 1.5 V with no bias
* line. The reference diode is two such units, 50 nA each at 27 C. Every top is L0.5 or
* longer, because at L0.25 the top's threshold starves the unit at ss_cold. A group of equal
* units in parallel is one kit instance with m, and mult scales the kit's mismatch to its sum.
Xswitch iref pd_n ref vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; opens iref in power-down
Xref_0 ref_mid ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; unit bottom, 32 um2 for matching and against flicker noise
Xref_top_0 ref ref ref_mid vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; unit top, 20 times the bottom W/L
Xref_1 ref_mid ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xref_top_1 ref ref ref_mid vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xref_off ref pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

* START KICK
* iref alone charges the reference line's some 3 pF of gates in about 20 us at ss_cold, most
* of a high-range precharge. At the rise of pre a PMOS pushes a metered charge into ref. Its
* quarter-size copy charges a 1 pF meter capacitor from the same gate voltage, and the kick
* stops when the meter crosses an inverter's threshold, so the kick is sized for about 3 pC
* at every corner. Any excess flows into the reference diode and is gone within a few us. The meter is
* empty while pre is low, and no gate here draws current once the kick has stopped.
Xkick ref kick_n vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=4 AD=0.49 AS=0.49 PD=4.0 PS=4.0  ; about 1 uA at ss_cold and 6 uA at ff_hot
Xmeter_source meter pre_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=4 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; a quarter of the kick
Xmeter_cap meter vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22  ; 1 pF
Xmeter_reset meter pre_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; empties the meter while pre is low
Xmeter_inv_p meter_n meter vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xmeter_inv_n meter_n meter vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xkick_nand_pa kick_n pre vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; kick_n low while pre and the meter below threshold
Xkick_nand_pb kick_n meter_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xkick_nand_na kick_n pre kick_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xkick_nand_nb kick_mid meter_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* CORE BIAS
Xcore core ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=7 mult=7  ; seven units, 350 nA, so the followers lag the top code little
Xcore_top i_core ref core vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=7 mult=7

* V_C BIAS
Xvc vc ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=5 mult=5  ; five units, 250 nA
Xvc_top i_vc ref vc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=5 mult=5

* DAC LINE
* Eight units sink 400 nA from the DAC's PMOS diode, a fixed current at every code, so the
* line of every copy of I and I_Q starts at the same pace at every setting.
Xdac dac ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=8 mult=8  ; eight units, 400 nA
Xdac_top i_dac ref dac vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=8 mult=8

* DAC LINE BOOST
* Sixteen more units sink 800 nA from the DAC's diode while preset is high, matched to the
* eight of the DAC line, so the diode keeps its density with its boost units joined. The
* boost ends with preset, halfway through pre, so that pre's second half runs at the awake
* density. The units are switched by their gates, which join ref while preset is high and
* are grounded after. A switch in their drains kicked ref by some 25 mV as the drains fell
* to vss, and ref then took some 10 us to return, while every copy of I follows ref.
Xdac_boost dac_boost boost_gate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=16 mult=16  ; sixteen units, 800 nA
Xdac_boost_top i_dac boost_gate dac_boost vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=16 mult=16
Xboost_join boost_gate preset ref vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; minimum, about 1 fC into ref as it opens
Xboost_off boost_gate preset_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; grounds the gates once preset falls

* CASCODE BIAS OF THE INPUT-BIAS MIRROR
Xauxin auxin ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=2 mult=2  ; two units, 100 nA
Xauxin_top i_auxin ref auxin vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=2 mult=2

* CASCODE BIAS OF THE OUTPUT MIRROR
Xauxout auxout ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=2 mult=2  ; two units, 100 nA
Xauxout_top i_auxout ref auxout vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=2 mult=2

* PMOS MIRROR
* Two units pull 100 nA from a self-cascode PMOS diode, which sources the current of the
* V_GS stack. Its units are W1 L4 under W10 L0.5 tops, small for a fast start.
Xleg leg ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=2 mult=2  ; two units, 100 nA
Xleg_top pmirror ref leg vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=2 mult=2
Xpdiode_0 pdiode_mid pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; PMOS unit bottom, long for low output conductance
Xpdiode_top_0 pmirror pmirror pdiode_mid vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58  ; PMOS unit top, 160 times the bottom W/L
Xpdiode_1 pdiode_mid pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xpdiode_top_1 pmirror pmirror pdiode_mid vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58
Xstack stack_mid pmirror vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; one unit, 50 nA into the stack
Xstack_top stack pmirror stack_mid vdda sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58
Xpmirror_off pmirror pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; standard Vt, an lvt switch leaks 0.1 uA at ff_hot

* FLAT INPUT BIAS
* Two diodes in weak inversion stack two V_GS on the PTAT stack current. The narrow follower
* runs far denser and drops about 0.3 V more than the upper diode, so the resistor sees a
* small, steeply falling voltage. Its CTAT current adds to a PTAT share of the reference,
* 128 nA and 267 nA at 27 C. The diodes are W10 L2, a quarter of the area they had, so the
* stack starts within the precharge, and the resistor and the PTAT share were set again for
* the denser diodes. The resistor's 15% corner spread acts on the CTAT share alone and sets
* the error at the crossed corners.
Xstack_low stack_low stack_low vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58  ; weak inversion for a steep V_GS, small for a fast start
Xstack_high stack stack stack_low vss sky130_fd_pr__nfet_01v8 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58  ; same as the lower diode
Xfollower i_inb stack ctat vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  ; narrow and long, 0.3 V above the upper diode
Xres_0 ctat r1 vss sky130_fd_pr__res_high_po_0p35 L=292  ; 4 legs, 1.1 MOhm in all, res_high_po for its modelled TC
Xres_1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 L=292
Xres_2 r2 r3 vss sky130_fd_pr__res_high_po_0p35 L=292
Xres_3 r3 vss vss sky130_fd_pr__res_high_po_0p35 L=292
Xstack_off stack pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; gate to rail in power-down

* PTAT SHARE
Xinb inb ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=5 mult=5  ; PTAT share, 5 units
Xinb_top i_inb ref inb vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 AD=5.8 AS=5.8 PD=40.58 PS=40.58 m=5 mult=5
Xinb_trim inb ref vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=2 AD=0.667 AS=0.667 PD=5.18 PS=5.18  ; fraction of a unit, centres the bias at 400 nA
Xinb_trim_top i_inb ref inb vss sky130_fd_pr__nfet_01v8 W=11.5 L=0.5 AD=3.335 AS=3.335 PD=23.58 PS=23.58

* WIRE LOADS
Cw_ref ref vss 10f
Cw_pmirror pmirror vss 5f
Cw_stack stack vss 5f
Cw_stack_low stack_low vss 2f
Cw_ctat ctat vss 20f
Cw_leg leg vss 2f
Cw_dac dac vss 2f
Cw_boost_gate boost_gate vss 5f
Cw_meter meter vss 5f
Cw_kick_n kick_n vss 2f
.ends plf_bias
