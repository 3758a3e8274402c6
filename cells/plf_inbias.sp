.subckt plf_inbias vdda vss pd pd_n pre pre_n i_inb i_aux iin

* MIRROR
xmirror_in  source_in  i_inb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2 for flicker, long for overdrive
xmirror_out source_out i_inb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmirror_in

* CASCODES
xcascode_in  i_inb i_aux source_in  vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low gate charge for a fast start
xcascode_out iin   i_aux source_out vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcascode_in
xcascode_bias i_aux i_aux vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode, sets the mirror drain near 0.3 V

* POWER DOWN
xsleep_gate    i_inb pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage
xsleep_cascode i_aux pd_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, long for low leakage

* PRESET
* The preset capacitors are emptied in power-down and shared with the gates when pre rises,
* which pulls both gates most of the way from vdda to their working level at once.
xshare_gate_n    i_inb pre   preset_gate vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge injection
xshare_gate_p    i_inb pre_n preset_gate vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ completes the transmission gate
xempty_gate      preset_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpreset_gate     preset_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against about 1 pF of gate in cut-off
xshare_cascode_n i_aux pre   preset_cascode vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xshare_cascode_p i_aux pre_n preset_cascode vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xempty_cascode   preset_cascode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xpreset_cascode  preset_cascode vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 0.05 pF against the cascode gates

* WIRE LOADS
cwire_source_in   source_in      vss 3f
cwire_source_out  source_out     vss 3f
cwire_gate        i_inb          vss 6f
cwire_cascode     i_aux          vss 4f
cwire_preset_gate preset_gate    vss 3f
cwire_preset_cas  preset_cascode vss 2f
.ends
