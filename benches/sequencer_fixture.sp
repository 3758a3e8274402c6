* SUPPLY AND PINS
* Clock and control pins through 1 kOhm with 5 ns edges, as the top fixture drives them. The
* deck that includes this drives wake_src and count0_src to count7_src, and sets record_end.
Vvccd vccd 0 {vdd}
.include $ROOT/benches/sequencer_clock.sp
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst rst_src rst_n 1k
Rwake wake_src wake 1k
Rcount0 count0_src count0 1k
Rcount1 count1_src count1 1k
Rcount2 count2_src count2 1k
Rcount3 count3_src count3 1k
Rcount4 count4_src count4 1k
Rcount5 count5_src count5 1k
Rcount6 count6_src count6 1k
Rcount7 count7_src count7 1k

* SEQUENCER AND LOADS
* 0.2 pF on each output, as the flow's constraints take: at most 0.11 pF of switch gates in
* plf_filter (on pre_n) and the wire across the filter.
xseq vccd 0 clk rst_n wake count0 count1 count2 count3 count4 count5 count6 count7
+ pd pd_n pre pre_n preset preset_n ready plf_seq
Cpd pd 0 0.2p
Cpdn pd_n 0 0.2p
Cpre pre 0 0.2p
Cpren pre_n 0 0.2p
Cpreset preset 0 0.2p
Cpresetn preset_n 0 0.2p
Cready ready 0 0.2p

* SOLVER
* KLU as in the clocked benches of plf_top, with the same step settings. Bypass skips the
* evaluation of a device whose terminals have not moved, and it cut the run time at tt by a
* quarter. It moved the edges of pre, preset and ready by under 2 ps and those of pd by 58 ps.
.options klu bypass=1
.csparam record_end = {record_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(wake) v(pre) v(preset) v(pd) v(ready) v(vccd)
tran 0.1u $&record_end 0 250n
let clock_in = v(clk)
let wake_in = v(wake)
let pre_out = v(pre)
let preset_out = v(preset)
let pd_out = v(pd)
let ready_out = v(ready)
let supply = v(vccd)
wrdata sequence.txt clock_in wake_in pre_out preset_out pd_out ready_out supply
.endc
