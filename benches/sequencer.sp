pellogfilter sequencer alone at transistor level, four wake-ups at counts 0, 1, 32 and 255
* Each wake-up runs to ready, then wake falls for 2 us and count changes in its middle, as
* count is sampled at the release only. The last wake-up holds to the end of the record.
* benches/post.tcl reads the counts from the lines below, in their order.
.param count_1 = 0
.param count_2 = 1
.param count_3 = 32
.param count_4 = 255

* WAKE-UPS
* wake rises at a whole microsecond, pre rises 2.25 us later at the third clock edge, and
* wake falls 5 us after the count, 1.75 us after ready.
.param wake_1 = 5u
.param fall_1 = {wake_1 + (count_1 + 5)*1u}
.param wake_2 = {fall_1 + 2u}
.param fall_2 = {wake_2 + (count_2 + 5)*1u}
.param wake_3 = {fall_2 + 2u}
.param fall_3 = {wake_3 + (count_3 + 5)*1u}
.param wake_4 = {fall_3 + 2u}

* SUPPLY AND PINS
* Clock and control pins through 1 kOhm with 5 ns edges, as the top fixture drives them.
Vvccd vccd 0 {vdd}
.include $ROOT/benches/clock.sp
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst rst_src rst_n 1k
Vwake wake_src 0 pwl(0 0 {wake_1} 0 {wake_1+5n} {vdd} {fall_1} {vdd} {fall_1+5n} 0
+ {wake_2} 0 {wake_2+5n} {vdd} {fall_2} {vdd} {fall_2+5n} 0
+ {wake_3} 0 {wake_3+5n} {vdd} {fall_3} {vdd} {fall_3+5n} 0
+ {wake_4} 0 {wake_4+5n} {vdd})
Rwake wake_src wake 1k

* COUNT
* Bit k of each count, changed 1 us after each fall of wake.
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
Vcount0 count0_src 0 pwl(0 {bit(count_1,1)*vdd} {fall_1+1u} {bit(count_1,1)*vdd}
+ {fall_1+1.005u} {bit(count_2,1)*vdd} {fall_2+1u} {bit(count_2,1)*vdd}
+ {fall_2+1.005u} {bit(count_3,1)*vdd} {fall_3+1u} {bit(count_3,1)*vdd}
+ {fall_3+1.005u} {bit(count_4,1)*vdd})
Vcount1 count1_src 0 pwl(0 {bit(count_1,2)*vdd} {fall_1+1u} {bit(count_1,2)*vdd}
+ {fall_1+1.005u} {bit(count_2,2)*vdd} {fall_2+1u} {bit(count_2,2)*vdd}
+ {fall_2+1.005u} {bit(count_3,2)*vdd} {fall_3+1u} {bit(count_3,2)*vdd}
+ {fall_3+1.005u} {bit(count_4,2)*vdd})
Vcount2 count2_src 0 pwl(0 {bit(count_1,4)*vdd} {fall_1+1u} {bit(count_1,4)*vdd}
+ {fall_1+1.005u} {bit(count_2,4)*vdd} {fall_2+1u} {bit(count_2,4)*vdd}
+ {fall_2+1.005u} {bit(count_3,4)*vdd} {fall_3+1u} {bit(count_3,4)*vdd}
+ {fall_3+1.005u} {bit(count_4,4)*vdd})
Vcount3 count3_src 0 pwl(0 {bit(count_1,8)*vdd} {fall_1+1u} {bit(count_1,8)*vdd}
+ {fall_1+1.005u} {bit(count_2,8)*vdd} {fall_2+1u} {bit(count_2,8)*vdd}
+ {fall_2+1.005u} {bit(count_3,8)*vdd} {fall_3+1u} {bit(count_3,8)*vdd}
+ {fall_3+1.005u} {bit(count_4,8)*vdd})
Vcount4 count4_src 0 pwl(0 {bit(count_1,16)*vdd} {fall_1+1u} {bit(count_1,16)*vdd}
+ {fall_1+1.005u} {bit(count_2,16)*vdd} {fall_2+1u} {bit(count_2,16)*vdd}
+ {fall_2+1.005u} {bit(count_3,16)*vdd} {fall_3+1u} {bit(count_3,16)*vdd}
+ {fall_3+1.005u} {bit(count_4,16)*vdd})
Vcount5 count5_src 0 pwl(0 {bit(count_1,32)*vdd} {fall_1+1u} {bit(count_1,32)*vdd}
+ {fall_1+1.005u} {bit(count_2,32)*vdd} {fall_2+1u} {bit(count_2,32)*vdd}
+ {fall_2+1.005u} {bit(count_3,32)*vdd} {fall_3+1u} {bit(count_3,32)*vdd}
+ {fall_3+1.005u} {bit(count_4,32)*vdd})
Vcount6 count6_src 0 pwl(0 {bit(count_1,64)*vdd} {fall_1+1u} {bit(count_1,64)*vdd}
+ {fall_1+1.005u} {bit(count_2,64)*vdd} {fall_2+1u} {bit(count_2,64)*vdd}
+ {fall_2+1.005u} {bit(count_3,64)*vdd} {fall_3+1u} {bit(count_3,64)*vdd}
+ {fall_3+1.005u} {bit(count_4,64)*vdd})
Vcount7 count7_src 0 pwl(0 {bit(count_1,128)*vdd} {fall_1+1u} {bit(count_1,128)*vdd}
+ {fall_1+1.005u} {bit(count_2,128)*vdd} {fall_2+1u} {bit(count_2,128)*vdd}
+ {fall_2+1.005u} {bit(count_3,128)*vdd} {fall_3+1u} {bit(count_3,128)*vdd}
+ {fall_3+1.005u} {bit(count_4,128)*vdd})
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

* KLU as in the clocked benches of plf_top, with the same step settings.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FOUR WAKE-UPS
* The record ends 5 us after the last count's wake-up, at wake_4 + 260 us.
save v(clk) v(wake) v(pre) v(preset) v(pd) v(ready) v(vccd)
tran 0.1u 319u 0 250n
let clock_in = v(clk)
let wake_in = v(wake)
let pre_out = v(pre)
let preset_out = v(preset)
let pd_out = v(pd)
let ready_out = v(ready)
let supply = v(vccd)
wrdata sequence.txt clock_in wake_in pre_out preset_out pd_out ready_out supply
.endc
.end
