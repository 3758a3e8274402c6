.subckt plf_inbias vdda vss pd pd_n pre pre_n i_inb i_aux iin

* MIRROR
xmirror_in  source_in  i_inb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2 for flicker, long for overdrive
xmirror_out source_out gate  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmirror_in

* CASCODES
xcascode_in  i_inb i_aux source_in  vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low gate charge for a fast start
xcascode_out iin   i_aux source_out vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcascode_in
xcascode_bias i_aux i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, sets the mirror drain near 0.3 V

* NOISE FILTER
* The output gate sits behind a pole of some 25 Hz, so the noise of the reference, the
* PTAT and CTAT shares and the input diode stays out of the input. The series device runs
* in weak inversion at the gate voltage of a diode with 400 times its W/L that carries
* about 1 nA from the input node, which sets it near 3 GOhm at typical. No DC current
* flows through it. The replica current leaves the input bias about 0.3% low.
* Every device on the filtered gate sits in an n-well tied to the input node, so no
* junction on that node is biased and no junction current (nor the simulator's gmin)
* pulls the gate away from the input through the gigaohms. The series device is a single
* device because a floating node inside a chain stops the slow-corner operating point.
xfilter      gate filter_bias i_inb i_inb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/400 of the replica W/L
xfilter_cap  gate vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF to vdda, so supply steps do not reach the gate-source voltage, small so that the input line settles within the precharge at ss_cold
xreplica     filter_bias filter_bias i_inb i_inb sky130_fd_pr__pfet_01v8_lvt w=16.8 l=2 ad=4.87 as=4.87 pd=34.18 ps=34.18 $ replica diode of the series device
xsink        filter_bias sink_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 nA, 1/25 of the sink diode
xsink_diode  sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=2 ad=3.05 as=3.05 pd=21.58 ps=21.58 $ 25 nA
xsink_source_0 source_0 i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, 1/4 of the cascode bias diode, 25 nA
xsink_source_1 source_1 i_aux source_0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink_source_2 sink_gate i_aux source_1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BYPASS
* The filter is shorted while pre is high and through power-down, so the output gate
* follows the input diode at once and sleeps at vdda. One switch does both, driven by a
* NOR of pre and pd.
xbypass      i_inb bypass_n gate i_inb sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt without body effect, on at 0.8 V, narrow so that its charge moves the 2 pF gate by under 1%
xnor_p_pre   nor_mid pre vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xnor_p_pd    bypass_n pd nor_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n_pre   bypass_n pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_n_pd    bypass_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER DOWN
xsleep_gate    i_inb pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xsleep_cascode i_aux pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage

* WIRE LOADS
cwire_source_in   source_in      vss 3f
cwire_source_out  source_out     vss 3f
cwire_input       i_inb          vss 6f
cwire_gate        gate           vss 6f
cwire_cascode     i_aux          vss 4f
cwire_filter_bias filter_bias    vss 2f
cwire_sink_gate   sink_gate      vss 2f
cwire_bypass_n    bypass_n       vss 2f
cwire_nor_mid     nor_mid        vss 1f
.ends
