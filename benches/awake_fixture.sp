* AWAKE FILTER FROM ITS WAKE-UP
* plf_filter woken as in start_fixture.sp while asleep is 1, and with every pin at its awake
* level from the start while asleep is 0. benches/awake_control.sp runs the wake-up and
* writes the end of its record into the awake_ parameters, the nodesets of the operating
* point that the deck's analysis starts from.
.param asleep = 0
.param wake_at = 1u
.param pre_time = 33u
.param held = 0
.include $ROOT/benches/start_fixture.sp

* NODESETS
* Every net that joins the blocks of plf_filter, the inner nodes of plf_core and the filtered
* nodes of plf_vc, plf_dac and plf_inbias, which is enough for Newton to converge from the
* nodeset alone. The names and nodes are listed in the same order in awake_control.sp.
.param awake_c1 = 0 awake_c2 = 0 awake_b1 = 0 awake_b2 = 0 awake_r = 0 awake_i_r = 0
+ awake_i_a = 0 awake_i_b = 0 awake_iin = 0 awake_vr = 0 awake_core_out = 0 awake_p2 = 0
+ awake_p2d_source = 0 awake_p2o_source = 0 awake_yb1 = 0 awake_yb2 = 0 awake_yr = 0
+ awake_iout = 0 awake_ref = 0 awake_i_core = 0 awake_i_vc = 0 awake_i_dac = 0
+ awake_i_auxin = 0 awake_i_auxout = 0 awake_i_inb = 0 awake_vp = 0 awake_vpre = 0
+ awake_line = 0 awake_code0_n = 0 awake_code1_n = 0 awake_code2_n = 0 awake_code3_n = 0
+ awake_code4_n = 0 awake_vc_filter = 0 awake_dac_filter = 0 awake_inbias_gate = 0
+ awake_inbias_filter = 0
.nodeset v(xdut.c1) = {awake_c1} v(xdut.xcore.c2) = {awake_c2} v(xdut.xcore.b1) = {awake_b1}
+ v(xdut.xcore.b2) = {awake_b2} v(xdut.xcore.r) = {awake_r} v(xdut.i_r) = {awake_i_r}
+ v(xdut.i_a) = {awake_i_a} v(xdut.i_b) = {awake_i_b} v(iin) = {awake_iin}
+ v(xdut.vr) = {awake_vr} v(xdut.core_out) = {awake_core_out} v(xdut.xcore.p2) = {awake_p2}
+ v(xdut.xcore.p2d_source) = {awake_p2d_source}
+ v(xdut.xcore.p2o_source) = {awake_p2o_source} v(xdut.xcore.yb1) = {awake_yb1}
+ v(xdut.xcore.yb2) = {awake_yb2} v(xdut.xcore.yr) = {awake_yr} v(iout) = {awake_iout}
+ v(xdut.ref) = {awake_ref} v(xdut.i_core) = {awake_i_core} v(xdut.i_vc) = {awake_i_vc}
+ v(xdut.i_dac) = {awake_i_dac} v(xdut.i_auxin) = {awake_i_auxin}
+ v(xdut.i_auxout) = {awake_i_auxout} v(xdut.i_inb) = {awake_i_inb} v(xdut.vp) = {awake_vp}
+ v(xdut.vpre) = {awake_vpre} v(xdut.line) = {awake_line} v(xdut.code0_n) = {awake_code0_n}
+ v(xdut.code1_n) = {awake_code1_n} v(xdut.code2_n) = {awake_code2_n}
+ v(xdut.code3_n) = {awake_code3_n} v(xdut.code4_n) = {awake_code4_n}
+ v(xdut.xvc.filter_bias) = {awake_vc_filter} v(xdut.xdac.filter_bias) = {awake_dac_filter}
+ v(xdut.xinbias.gate) = {awake_inbias_gate}
+ v(xdut.xinbias.filter_bias) = {awake_inbias_filter}
