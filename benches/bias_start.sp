pellogfilter bias start from power-down at both ends of both ranges
.param code = 0
.param high = 0
.param wake_at = 5u
.param pre_time = 33u
.param asleep = 1
.param held = 0
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/start_fixture.sp

* Each setting runs the awake operating point, the operating point of the second half of
* pre, and the wake-up from power-down. The copies' currents are the sums of their groups'
* switches, the input bias is the current of the input-bias mirror's output, and these and
* vr are held to the awake operating point over the whole record, which shows any step at
* the fall of pre. The loop diodes are read as V_GS against their own source nodes r, b2 and
* b1. With their bulks at vss, V_GS carries m - 1 of their sources' offset, and b1 and b2
* follow C1 and C2, which pre holds at vpre and which reach their awake levels only with the
* wake-up (up to 6.5% of V_GS at the low range's code 0). The diodes are therefore held to
* the operating point of the second half of pre, until pre falls. The low range's record is
* 300 us and the high range's 150 us, and a line that ends outside its 1% band gives no
* figure.
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOW RANGE, CODE 0
alterparam code = 0
alterparam high = 0
alterparam asleep = 0
alterparam held = 0
reset
op
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
print i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r > low_code0_final.txt
alterparam held = 1
reset
op
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
print vgs_r vgs_a vgs_b > low_code0_diodes_final.txt
alterparam held = 0
alterparam asleep = 1
reset
save @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.vr) v(xdut.i_r) v(xdut.xcore.r) v(xdut.i_a) v(xdut.xcore.b2)
save v(xdut.i_b) v(xdut.xcore.b1)
tran 0.1u 300u 0 0.25u
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
wrdata low_code0.txt i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r
wrdata low_code0_diodes.txt vgs_r vgs_a vgs_b

* LOW RANGE, CODE 31
alterparam code = 31
alterparam high = 0
alterparam asleep = 0
alterparam held = 0
reset
op
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
print i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r > low_code31_final.txt
alterparam held = 1
reset
op
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
print vgs_r vgs_a vgs_b > low_code31_diodes_final.txt
alterparam held = 0
alterparam asleep = 1
reset
save @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.vr) v(xdut.i_r) v(xdut.xcore.r) v(xdut.i_a) v(xdut.xcore.b2)
save v(xdut.i_b) v(xdut.xcore.b1)
tran 0.1u 300u 0 0.25u
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
wrdata low_code31.txt i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r
wrdata low_code31_diodes.txt vgs_r vgs_a vgs_b

* HIGH RANGE, CODE 0
alterparam code = 0
alterparam high = 1
alterparam asleep = 0
alterparam held = 0
reset
op
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
print i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r > high_code0_final.txt
alterparam held = 1
reset
op
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
print vgs_r vgs_a vgs_b > high_code0_diodes_final.txt
alterparam held = 0
alterparam asleep = 1
reset
save @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.vr) v(xdut.i_r) v(xdut.xcore.r) v(xdut.i_a) v(xdut.xcore.b2)
save v(xdut.i_b) v(xdut.xcore.b1)
tran 0.1u 150u 0 0.25u
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
wrdata high_code0.txt i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r
wrdata high_code0_diodes.txt vgs_r vgs_a vgs_b

* HIGH RANGE, CODE 31
alterparam code = 31
alterparam high = 1
alterparam asleep = 0
alterparam held = 0
reset
op
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
print i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r > high_code31_final.txt
alterparam held = 1
reset
op
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
print vgs_r vgs_a vgs_b > high_code31_diodes_final.txt
alterparam held = 0
alterparam asleep = 1
reset
save @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.vr) v(xdut.i_r) v(xdut.xcore.r) v(xdut.i_a) v(xdut.xcore.b2)
save v(xdut.i_b) v(xdut.xcore.b1)
tran 0.1u 150u 0 0.25u
let i_copy_r = @m.xdut.xdac.xcopy_r_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_r_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_a = @m.xdut.xdac.xcopy_a_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_a_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_b = @m.xdut.xdac.xcopy_b_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdac.xcopy_b_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_copy_q = @m.xdut.xiq.xcopy_q_base_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit0_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit1_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit2_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit3_on.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xiq.xcopy_q_bit4_on.msky130_fd_pr__pfet_01v8[id]
let i_input = @m.xdut.xinbias.xcascode_out.msky130_fd_pr__pfet_01v8_lvt[id]
let v_r = v(xdut.vr)
let vgs_r = v(xdut.i_r) - v(xdut.xcore.r)
let vgs_a = v(xdut.i_a) - v(xdut.xcore.b2)
let vgs_b = v(xdut.i_b) - v(xdut.xcore.b1)
wrdata high_code31.txt i_copy_r i_copy_a i_copy_b i_copy_q i_input v_r
wrdata high_code31_diodes.txt vgs_r vgs_a vgs_b

.endc
.end
