.subckt plf_top vdda vccd vss iref iin iout code0 code1 code2 code3 code4 range clk rst_n wake
+ count0 count1 count2 count3 count4 count5 count6 count7 ready
xseq vccd vss clk rst_n wake count0 count1 count2 count3 count4 count5 count6 count7
+ pd pd_n pre pre_n preset preset_n ready plf_seq
xfilter vdda vss iref iin iout code0 code1 code2 code3 code4 range pd pd_n pre pre_n
+ preset preset_n plf_filter
.ends plf_top
