pellogfilter sequencer alone at transistor level, one wake-up at the top count 255
* The longest wake-up runs alone, beside the lower counts of benches/sequencer.sp, so that
* each run keeps inside its time cap. benches/post.tcl reads the count from the line below.
.param count_1 = 255

* WAKE-UP
* wake rises at 5 us and holds. The record ends 5 us after the count, 1.75 us after ready.
.param wake_1 = 5u
.param record_end = {wake_1 + (count_1 + 5)*1u}
Vwake wake_src 0 pwl(0 0 {wake_1} 0 {wake_1+5n} {vdd})

* COUNT
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}
Vcount0 count0_src 0 {bit(count_1,1)*vdd}
Vcount1 count1_src 0 {bit(count_1,2)*vdd}
Vcount2 count2_src 0 {bit(count_1,4)*vdd}
Vcount3 count3_src 0 {bit(count_1,8)*vdd}
Vcount4 count4_src 0 {bit(count_1,16)*vdd}
Vcount5 count5_src 0 {bit(count_1,32)*vdd}
Vcount6 count6_src 0 {bit(count_1,64)*vdd}
Vcount7 count7_src 0 {bit(count_1,128)*vdd}

.include $ROOT/benches/sequencer_fixture.sp
.end
