.subckt plf_outmirror vdda vss pd pd_n pre pre_n i_aux in iout

* MIRROR
xmirror_in  source_in  in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 210 um2 for flicker, in pin above 0.9 V at ss_cold
xmirror_out source_out in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=7 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xmirror_in

* CASCODES
xcascode_in  in   i_aux source_in  vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long against drain-induced mismatch of the two drains
xcascode_out iout i_aux source_out vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcascode_in
xcascode_bias i_aux i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, mirror drains near 0.15 V

* POWER DOWN
xsleep_gate    in    pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xsleep_cascode i_aux pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
* The lvt pair still passes about 1.3 nA at ff and 85 C with both gates at vdda, so the
* output is also grounded in power-down to keep that current out of the ADC.
xsleep_output  iout  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
* The output stays grounded through pre as well, so the ADC reads nothing until ready. The
* preset share leaves the gate below the level that the core holds during pre, and the
* diode carries the difference off as a current that the output would copy, 1.5 uA falling
* to a few nA over pre at ff_hot.
xhold_output   iout  pre  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, sinks the mirror's start at some mV

* PRESET
* The preset capacitors are emptied in power-down and shared with the gates when pre rises,
* which pulls both gates most of the way from vdda to their working level at once. Each
* emptying path also needs pre low, so pd and pre high together never join vdda to vss.
xshare_gate_n    in    pre   preset_gate vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection
xshare_gate_p    in    pre_n preset_gate vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ completes the transmission gate
xempty_gate      preset_gate pd empty_gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xempty_gate_idle empty_gate_mid pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens while pre is high
xpreset_gate     preset_gate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF against about 1 pF of gate in cut-off
xshare_cascode_n i_aux pre   preset_cascode vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xshare_cascode_p i_aux pre_n preset_cascode vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xempty_cascode   preset_cascode pd empty_cascode_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xempty_cascode_idle empty_cascode_mid pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens while pre is high
xpreset_cascode  preset_cascode vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF against the long cascode gates

* WIRE LOADS
cwire_source_in   source_in      vss 3f
cwire_source_out  source_out     vss 3f
cwire_gate        in             vss 6f
cwire_cascode     i_aux          vss 5f
cwire_preset_gate preset_gate    vss 3f
cwire_preset_cas  preset_cascode vss 3f
cwire_empty_gate  empty_gate_mid vss 1f
cwire_empty_cas   empty_cascode_mid vss 1f
.ends
