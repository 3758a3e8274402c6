.subckt plf_inbias vdda vss pd pd_n pre pre_n preset preset_n i_inb i_aux iin

* MIRROR
xmirror_in  source_in  i_inb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2 for flicker, long for overdrive
xmirror_out source_out gate  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmirror_in

* CASCODES
xcascode_in  i_inb i_aux source_in  vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low gate charge for a fast start
xcascode_out iin   i_aux source_out vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcascode_in
xcascode_bias i_aux i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, 0.3 V or more across the mirrors, so a step of the cascode gate at the fall of pre barely moves the output

* NOISE FILTER
* The output gate sits behind a pole of 2 to 5 Hz, below the band from 10 Hz, so the noise
* of the reference, the PTAT and CTAT shares and the input diode stays out of the input, and
* most of the filter's own kT/C on 11 pF falls below the band. The series device runs in
* weak inversion at the gate voltage of a diode with 320 times its W/L that carries about
* 1 nA from the input node, which sets it at 3.4 to 8.5 GOhm over the corners. Both are
* standard Vt and of one width, since an lvt replica sat near zero V_GS at ff_hot and left
* 0.7 GOhm there. No DC current flows through it. The replica current leaves the input bias
* about 0.3% low.
* Every device on the filtered gate sits in an n-well tied to the input node, so no
* junction on that node is biased and no junction current (nor the simulator's gmin)
* pulls the gate away from the input through the gigaohms. The series device is a single
* device because a floating node inside a chain stops the slow-corner operating point.
xfilter      gate filter_bias i_inb i_inb sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/320 of the replica W/L, W0.5 since the kit's W0.42 L20 bin has a negative Pclm at ss
xfilter_cap_0 gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ five of 2 pF to vdda, so supply steps do not reach the gate-source voltage
xfilter_cap_1 gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilter_cap_2 gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilter_cap_3 gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilter_cap_4 gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xreplica     filter_bias filter_bias i_inb i_inb sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=40 mult=40 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica diode of the series device, forty units of its width
xsink        filter_bias sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 nA, 1/25 of the sink diode
xsink_diode  sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=2 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ 25 nA
xsink_source_0 source_0 i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series, 1/4 of the cascode bias diode, 25 nA
xsink_source_1 source_1 i_aux source_0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink_source_2 source_2 i_aux source_1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink_source_3 sink_gate i_aux source_2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BYPASS
* The filter is shorted while pre is high and through power-down, so the output gate
* follows the input diode at once and sleeps at vdda. One switch does both, driven by a
* NOR of pre and pd.
xbypass      i_inb bypass_n gate i_inb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt without body effect, on at 0.8 V, narrow for little charge onto the gate
xnor_p_pre   nor_mid pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xnor_p_pd    bypass_n pd nor_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n_pre   bypass_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n_pd    bypass_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRECHARGE ASSIST
* The input diode alone would take most of pre to pull the node and the bypassed gate, some
* 12 pF, from vdda at ss_cold. During the first half of pre a copy of the diode at four
* times its W/L joins it with a boost of four times the line, so 2 uA slews the node and
* holds it near the diode's own density. The boost is PTAT and the line flat, so the node
* ends the first half 21 mV high at ss_cold and 13 mV low at ff_hot, and in the second half
* the input diode alone settles it to within 0.2 mV. The assist's drain sits at vdda
* otherwise, so it carries no current when awake, and its join switch leaks into the input
* diode's node, never into the filtered gate.
xassist       assist i_inb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four times the input diode's W/L, short for little gate load
xjoin_n       assist preset i_inb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries only the difference of assist and boost
xjoin_p       assist preset_n i_inb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ completes the transmission gate
xassist_park  assist preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the assist's drain at its source
xboost_source boost_source i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four copies of the cascode bias diode, 400 nA
xboost_switch boost_gate preset_n boost_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in the first half of pre only
xboost_diode  boost_gate boost_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for a fast start
xboost        assist boost_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times the diode, 1.6 uA
xboost_off    boost_gate preset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* POWER DOWN
xsleep_gate    i_inb pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xsleep_cascode i_aux pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage

* WIRE LOADS
cwire_source_in   source_in      vss 3f
cwire_source_out  source_out     vss 3f
cwire_input       i_inb          vss 6f
cwire_gate        gate           vss 20f
cwire_cascode     i_aux          vss 4f
cwire_filter_bias filter_bias    vss 2f
cwire_sink_gate   sink_gate      vss 2f
cwire_source_0    source_0       vss 1f
cwire_source_1    source_1       vss 1f
cwire_source_2    source_2       vss 1f
cwire_bypass_n    bypass_n       vss 2f
cwire_nor_mid     nor_mid        vss 1f
cwire_assist      assist         vss 3f
cwire_boost_gate  boost_gate     vss 2f
cwire_boost_source boost_source  vss 1f
.ends
