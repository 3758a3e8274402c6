* WHOLE FILTER WITH SEQUENCER
* The bench sets .param wake_at (s), stop (s) and count (precharge cycles).
Vdda vdda 0 {vdd}
Vvccd vccd 0 {vdd}

* Clock and control pins through 1 kOhm with 5 ns edges
* Each bench includes its clock source on clk_src before this fixture.
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 1u 0 1.005u {vdd})
Rrst rst_src rst_n 1k
Vwake wake_src 0 pwl(0 0 {wake_at} 0 {wake_at+5n} {vdd})
Rwake wake_src wake 1k

.param cbit0 = {count - 2*floor(count/2)}
.param cbit1 = {floor(count/2) - 2*floor(count/4)}
.param cbit2 = {floor(count/4) - 2*floor(count/8)}
.param cbit3 = {floor(count/8) - 2*floor(count/16)}
.param cbit4 = {floor(count/16) - 2*floor(count/32)}
.param cbit5 = {floor(count/32) - 2*floor(count/64)}
.param cbit6 = {floor(count/64) - 2*floor(count/128)}
.param cbit7 = {floor(count/128) - 2*floor(count/256)}
Vcount0 count0_src 0 {cbit0*vdd}
Vcount1 count1_src 0 {cbit1*vdd}
Vcount2 count2_src 0 {cbit2*vdd}
Vcount3 count3_src 0 {cbit3*vdd}
Vcount4 count4_src 0 {cbit4*vdd}
Vcount5 count5_src 0 {cbit5*vdd}
Vcount6 count6_src 0 {cbit6*vdd}
Vcount7 count7_src 0 {cbit7*vdd}
Rcount0 count0_src count0 1k
Rcount1 count1_src count1 1k
Rcount2 count2_src count2 1k
Rcount3 count3_src count3 1k
Rcount4 count4_src count4 1k
Rcount5 count5_src count5 1k
Rcount6 count6_src count6 1k
Rcount7 count7_src count7 1k

* KLU factors this circuit in half the time of the default solver. No clocked bench runs .noise.
.options klu

* ready drives a small digital load
Cready ready 0 5f

xdut vdda vccd 0 iref iin iout code0 code1 code2 code3 code4 range clk rst_n wake
+ count0 count1 count2 count3 count4 count5 count6 count7 ready plf_top
