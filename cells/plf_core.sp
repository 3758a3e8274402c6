.subckt plf_core vdda vss pd pd_n pre pre_n preset_n iin out i_r i_a i_b c1 i_core vr vpre

* TRANSLINEAR LOOPS
* Product devices are four units of W16 L2 on the buffered nodes b1 and b2 and one unit
* on the reference node r, so the state currents sit four times above I and b1, b2
* stay near r at every code. The ratio cancels around each loop and in the DC gain.
* The diodes of I carry 4 I in four times the W/L. Their shot noise and that of the DAC
* copies feeding them reach I_C1 relative to the diode current, so this halves their share.

* state current I_C1 to the output mirror
Xdr_0 i_r i_r r vss sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58  ; diode of 4 I, four units in W/L, 512 um2 for flicker
Xdr_1 i_r i_r r vss sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
Xdr_2 i_r i_r r vss sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
Xdr_3 i_r i_r r vss sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
Xc1_0 out i_r b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; I_C1, four units, weak inversion to 800 nA
Xc1_1 out i_r b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; I_C1, four units, weak inversion to 800 nA
Xc1_2 out i_r b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; I_C1, four units, weak inversion to 800 nA
Xc1_3 out i_r b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; I_C1, four units, weak inversion to 800 nA

* input product I1 = I I_in / I_C2 out of C2
Xdin_0 iin iin b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; input diode, four units, 128 um2 in all
Xdin_1 iin iin b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; input diode, four units, 128 um2 in all
Xdin_2 iin iin b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; input diode, four units, 128 um2 in all
Xdin_3 iin iin b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; input diode, four units, 128 um2 in all
Xm1 m1_drain iin r vss sky130_fd_pr__nfet_01v8 W=34.4 L=4 AD=9.976 AS=9.976 PD=69.38 PS=69.38  ; one unit in W/L and 7.5% more, which restores unity DC gain against the slope factor spread, 138 um2

* feedback product I2 = I I_C1 / I_C2 into C2 through the mirror
Xda_0 i_a i_a b2 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16  ; diode of 4 I, four times the product units
Xda_1 i_a i_a b2 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xda_2 i_a i_a b2 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xda_3 i_a i_a b2 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xm2_0 p2 i_a b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_1 p2 i_a b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_2 p2 i_a b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_3 p2 i_a b1 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* damping product I3 = I I_C2 / I_C1 out of C1
Xdb_0 i_b i_b b1 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16  ; diode of 4 I, four times the product units
Xdb_1 i_b i_b b1 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xdb_2 i_b i_b b1 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xdb_3 i_b i_b b1 vss sky130_fd_pr__nfet_01v8 W=64 L=2 AD=18.56 AS=18.56 PD=129.16 PS=129.16
Xm3_0 m3_drain i_b b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm3_1 m3_drain i_b b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm3_2 m3_drain i_b b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm3_3 m3_drain i_b b2 vss sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* I2 MIRROR
* Each side sits under a matched limiter, a copy of the followers' bias at 14.3 times its
* W/L. Below 5 uA it is in triode and degenerates the mirror, and it caps I2 there. Without
* the cap the core held a second state at ss_cold from C2 high: c2 lifted b2 and i_a, so
* I2 grew faster than I1 and the mirror kept c2 up with I_C1 near 3.7 uA.
Xp2d p2 p2 p2d_source vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; 1:1, lvt for headroom, 32 um2
Xp2o p2o_drain p2 p2o_source vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xlimit_d p2d_source i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=57.2 L=8 AD=16.59 AS=16.59 PD=115.0 PS=115.0  ; 5 uA at saturation, off in power-down with i_core
Xlimit_o p2o_source i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=57.2 L=8 AD=16.59 AS=16.59 PD=115.0 PS=115.0
Xp2off p2 pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; gate to rail in power-down, standard Vt because an lvt switch leaks 0.1 uA at ff 85 C

* STEERING
* The loop diodes carry their copies through pre, so the loops run while C1 and C2 come down
* from vdda to vpre. The devices that write into C1 and C2 are steered off them while pre is
* high, Xm1 and Xm3 into vdda and the I2 mirror's output into vss, and the precharge alone
* sets the capacitors. Written into C1 and C2, Xm1 and Xm3 took up to tens of uA as b2 and
* b1 came down, dragged C1, C2 and vpre to 0.15 V at ss_cold, and vpre's 2 uA then took most
* of pre to bring them back. vpre could not take these currents either, so the steered
* drains go to the rails. Xc1 writes into the output mirror, whose gate settles on it in pre.
Xm1_write c2 pre_n m1_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; into C2 once pre falls
Xm1_park m1_drain pre_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; into vdda in pre, standard Vt for pA into C2 when off
Xm3_write c1 pre_n m3_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xm3_park m3_drain pre_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xp2o_write c2 pre_n p2o_drain vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
Xp2o_park p2o_drain pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; I2 into vss in pre

* CAPACITORS
* C1 and C2 are 16 MIM units each, top plate on the node
Xcapc1_0 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_2 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_3 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_4 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_5 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_6 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_7 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_8 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_9 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_12 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_13 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_14 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc1_15 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_0 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_1 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_3 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_4 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_5 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_6 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_7 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_8 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_9 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_10 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_11 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_12 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_13 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_14 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5
Xcapc2_15 c2 vss sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5

* BUFFERS
* Flipped voltage followers shift each capacitor down by one V_GS into a node of very low
* impedance, so the loop currents load neither capacitor. The follower sits in its own
* p-well with bulk on source, so the shift has no body effect and the gain is one.
* Every follower copies the same bias, so the shift cancels against the reference follower.
* While preset is high each follower's source is some eight times stronger, so that the
* followers hold b1, b2 and r from the start of pre. From vss on their own bias the shunts
* came up only some 10 us into pre at ss_cold (seen at 500 nA and 6 pF), while the input bias
* and the diodes' presets pulled b2 and b1 up to 0.8 V. All three shift alike, so the loops
* keep their currents.
Xbias i_core i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; mirror input, 350 nA, each source copies it twice
Xbiasoff i_core pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xsrc_b1 yb1 i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; 700 nA, the follower noise falls as the square root
Xf1_b1a yb1 c1 b1 b1 sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; follower, two units, 160 um2 for flicker
Xf1_b1b yb1 c1 b1 b1 sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xf2_b1 b1 yb1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; shunt, sinks up to 4 uA
Xcc_b1 yb1 vss sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5  ; 4.5 pF, peaking under 0.9 dB against the diodes on b1, b2 and r
Xyoff_b1 yb1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; shunt off in power-down
Xboost_b1 boost_b1 i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; a quarter of the source's length, some eight times its current
Xboost_b1_on yb1 preset_n boost_b1 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; while preset is high, standard Vt

Xsrc_b2 yb2 i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; 700 nA, the follower noise falls as the square root
Xf1_b2a yb2 c2 b2 b2 sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; follower, two units, 160 um2 for flicker
Xf1_b2b yb2 c2 b2 b2 sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xf2_b2 b2 yb2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; shunt, sinks up to 4 uA
Xcc_b2 yb2 vss sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5  ; 4.5 pF, peaking under 0.9 dB against the diodes on b1, b2 and r
Xyoff_b2 yb2 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; shunt off in power-down
Xboost_b2 boost_b2 i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xboost_b2_on yb2 preset_n boost_b2 vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

Xsrc_r yr i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; 700 nA, the follower noise falls as the square root
Xf1_ra yr vr r r sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; follower, two units, 160 um2 for flicker
Xf1_rb yr vr r r sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xf2_r r yr vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; shunt, sinks up to 4 uA
Xcc_r yr vss sky130_fd_pr__cap_mim_m3_1 W=47.5 L=47.5  ; 4.5 pF, peaking under 0.9 dB against the diodes on b1, b2 and r
Xyoff_r yr pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; shunt on in power-down, standard Vt
Xboost_r boost_r i_core vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xboost_r_on yr preset_n boost_r vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* POWER DOWN
* With the followers off, r, b1 and b2 would have no driver, and at -40 C, where leakage no
* longer pulls them down, Xc1 and the b1 follower conduct from the output mirror's sleep
* switch. b1 and b2 are tied to vss here, and the loop diodes' gates in plf_dac. r is tied
* by its own shunt, whose gate yr sits at vdda in power-down, as vr is at vss there. The
* shunt then also starts at full strength, and sinks what Xm1 dumps into r while C2 comes
* down from vdda. With yr from vss, r rose to 0.95 V for 10 us at ss_cold and held i_r at vdda.
Xsleep_b1 b1 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; as the shunt switches, on a node of low impedance awake
Xsleep_b2 b2 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* PRECHARGE
* In power-down both capacitors are parked at vdda, so every state current is near zero at
* wake-up. During pre they discharge into vpre, a copy of vp at eight times its current,
* and end within a few tens of mV of their settled level. The switches are transmission
* gates of W8, as an NMOS of W2 with its source at vpre passes only some 2 uA at ss_cold,
* which took 20 us. vpre sits near 0.4 V once awake, so both devices are off by some 0.3 V.
Xpark1 c1 pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42  ; standard Vt for fA leakage when off
Xpark2 c2 pd_n vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
Xpre1 c1 pre vpre vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; some 5 fC into C1 as it opens, 0.2 mV
Xpre1p c1 pre_n vpre vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; carries the discharge from vdda, standard Vt
Xpre2 c2 pre vpre vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xpre2p c2 pre_n vpre vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58
.ends plf_core
