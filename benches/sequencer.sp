pellogfilter sequencer alone at transistor level, three wake-ups at counts 0, 1 and 32
* Each wake-up runs to ready, then wake falls for 2 us and count changes in its middle, as
* count is sampled at the release only. The last wake-up holds to the end of the record.
* benches/post.tcl reads the counts from the lines below, in their order. The top count
* runs in benches/sequencer_top.sp, beside this one.
.param count_1 = 0
.param count_2 = 1
.param count_3 = 32

* WAKE-UPS
* wake rises at a whole microsecond, pre rises 2.25 us later at the third clock edge, and
* wake falls 5 us after the count, 1.75 us after ready. The record ends where wake would fall
* after the last count.
.param wake_1 = 5u
.param fall_1 = {wake_1 + (count_1 + 5)*1u}
.param wake_2 = {fall_1 + 2u}
.param fall_2 = {wake_2 + (count_2 + 5)*1u}
.param wake_3 = {fall_2 + 2u}
.param record_end = {wake_3 + (count_3 + 5)*1u}
Vwake wake_src 0 pwl(0 0 {wake_1} 0 {wake_1+5n} {vdd} {fall_1} {vdd} {fall_1+5n} 0
+ {wake_2} 0 {wake_2+5n} {vdd} {fall_2} {vdd} {fall_2+5n} 0
+ {wake_3} 0 {wake_3+5n} {vdd})

* COUNT
* Bit k of each count, changed 1 us after each fall of wake.
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
Vcount0 count0_src 0 pwl(0 {bit(count_1,1)*vdd} {fall_1+1u} {bit(count_1,1)*vdd}
+ {fall_1+1.005u} {bit(count_2,1)*vdd} {fall_2+1u} {bit(count_2,1)*vdd}
+ {fall_2+1.005u} {bit(count_3,1)*vdd})
Vcount1 count1_src 0 pwl(0 {bit(count_1,2)*vdd} {fall_1+1u} {bit(count_1,2)*vdd}
+ {fall_1+1.005u} {bit(count_2,2)*vdd} {fall_2+1u} {bit(count_2,2)*vdd}
+ {fall_2+1.005u} {bit(count_3,2)*vdd})
Vcount2 count2_src 0 pwl(0 {bit(count_1,4)*vdd} {fall_1+1u} {bit(count_1,4)*vdd}
+ {fall_1+1.005u} {bit(count_2,4)*vdd} {fall_2+1u} {bit(count_2,4)*vdd}
+ {fall_2+1.005u} {bit(count_3,4)*vdd})
Vcount3 count3_src 0 pwl(0 {bit(count_1,8)*vdd} {fall_1+1u} {bit(count_1,8)*vdd}
+ {fall_1+1.005u} {bit(count_2,8)*vdd} {fall_2+1u} {bit(count_2,8)*vdd}
+ {fall_2+1.005u} {bit(count_3,8)*vdd})
Vcount4 count4_src 0 pwl(0 {bit(count_1,16)*vdd} {fall_1+1u} {bit(count_1,16)*vdd}
+ {fall_1+1.005u} {bit(count_2,16)*vdd} {fall_2+1u} {bit(count_2,16)*vdd}
+ {fall_2+1.005u} {bit(count_3,16)*vdd})
Vcount5 count5_src 0 pwl(0 {bit(count_1,32)*vdd} {fall_1+1u} {bit(count_1,32)*vdd}
+ {fall_1+1.005u} {bit(count_2,32)*vdd} {fall_2+1u} {bit(count_2,32)*vdd}
+ {fall_2+1.005u} {bit(count_3,32)*vdd})
Vcount6 count6_src 0 pwl(0 {bit(count_1,64)*vdd} {fall_1+1u} {bit(count_1,64)*vdd}
+ {fall_1+1.005u} {bit(count_2,64)*vdd} {fall_2+1u} {bit(count_2,64)*vdd}
+ {fall_2+1.005u} {bit(count_3,64)*vdd})
Vcount7 count7_src 0 pwl(0 {bit(count_1,128)*vdd} {fall_1+1u} {bit(count_1,128)*vdd}
+ {fall_1+1.005u} {bit(count_2,128)*vdd} {fall_2+1u} {bit(count_2,128)*vdd}
+ {fall_2+1.005u} {bit(count_3,128)*vdd})

.include $ROOT/benches/sequencer_fixture.sp
.end
