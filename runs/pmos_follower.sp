pellogfilter buffer deviation, a PMOS source follower against the flipped follower on the b1 load, top code, high range
.param code = 31
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp

* Levels found by the control section
.param capacitor_p = 0.15 reference_p = 0.9
.param capacitor_n = 0.8 reference_n = 0.2
.param drive_p = 0 probe_p = 0 drive_n = 0 probe_n = 0 probe_filter = 0
.param inbias_level = 0.7

* THE FILTER AS BUILT
Iprobe_filter 0 xdut.xcore.b1 dc 0 ac {probe_filter}
Bthermal thermal 0 V = 8.617333e-5*(temper+273.15)
Rthermal thermal 0 1meg

* BIAS AND LOOP CURRENTS
* Each follower block takes its follower bias and its loop currents from its own copy of
* plf_bias and plf_dac at the filter's code, so I is the design's own at the corner.
Biref_p 0 iref_p_src I = 100n*(temper+273.15)/300.15
Riref_p iref_p_src 0 100meg
Viref_p iref_p_src iref_p 0
xbias_p vdda 0 iref_p pd pd_n pre pre_n i_dac_p i_core_p i_vc_p i_inb_p i_auxin_p i_auxout_p plf_bias
xdac_p vdda 0 pd pd_n pre pre_n code0 code1 code2 code3 code4 range i_dac_p i_r_p i_a_p i_b_p i_q_p plf_dac
Xq_p i_q_p i_q_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xvc_p i_vc_p i_vc_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xauxout_p i_auxout_p i_auxout_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58

Biref_n 0 iref_n_src I = 100n*(temper+273.15)/300.15
Riref_n iref_n_src 0 100meg
Viref_n iref_n_src iref_n 0
xbias_n vdda 0 iref_n pd pd_n pre pre_n i_dac_n i_core_n i_vc_n i_inb_n i_auxin_n i_auxout_n plf_bias
xdac_n vdda 0 pd pd_n pre pre_n code0 code1 code2 code3 code4 range i_dac_n i_r_n i_a_n i_b_n i_q_n plf_dac
Xq_n i_q_n i_q_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xvc_n i_vc_n i_vc_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xinb_n i_inb_n i_inb_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xauxin_n i_auxin_n i_auxin_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
Xauxout_n i_auxout_n i_auxout_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* INPUT-BIAS MIRROR
* plf_inbias into a swept level, for the current that it still delivers at each iin level.
xinbias_p vdda 0 pd pd_n pre pre_n i_inb_p i_auxin_p inbias_out plf_inbias
Vinbias inbias_out 0 {inbias_level}

* PMOS SOURCE FOLLOWER
* The capacitor c_p drives the gate, the source is the loops' node b_p, and the bulk sits
* on the source in the device's own n-well. The 250 nA source copies the core's follower
* bias, and the follower sinks that and every loop current on b_p.
Xbias_p i_core_p i_core_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsrc_p b_p i_core_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 250 nA
Xfp_a 0 c_p b_p b_p sky130_fd_pr__pfet_01v8_lvt W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58  ; two units, 160 um2 as the NMOS follower
Xfp_b 0 c_p b_p b_p sky130_fd_pr__pfet_01v8_lvt W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Vcapacitor_p c_p 0 dc {capacitor_p} ac {drive_p}
Iprobe_p 0 b_p dc 0 ac {probe_p}
Cw_b_p b_p 0 20f

* FLIPPED FOLLOWER
* The core's b1 follower, device for device.
Xbias_n i_core_n i_core_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xsrc_n yb_n i_core_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AD=1.16 AS=1.16 PD=8.58 PS=8.58
Xf1_na yb_n c_n b_n b_n sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xf1_nb yb_n c_n b_n b_n sky130_fd_pr__nfet_01v8 W=20 L=4 AD=5.8 AS=5.8 PD=40.58 PS=40.58
Xf2_n b_n yb_n 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xcc_n yb_n 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Vcapacitor_n c_n 0 dc {capacitor_n} ac {drive_n} pwl(0 0.4 1m 1.3)
Iprobe_n 0 b_n dc 0 ac {probe_n}
Cw_b_n b_n 0 20f
Cw_yb_n yb_n 0 5f

* STATE LOADS
* Both followers carry the core's b1 devices: I_C1 through four units under the diode of I
* on r, the I2 product through four units, and the I3 diode of four units. The I2 gate
* diode has two units where the core has four on b2, so that I2 = 2 I when I_C1 = 4 I, as
* in the core with I_C2 at rest. Drains go into diodes like the I2 mirror's. r is held by
* a source, as the reference follower holds it.
Vreference_p r_p 0 dc {reference_p} pwl(0 0.3 1m 1.1)
Xdr_p i_r_p i_r_p r_p 0 sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
Xc1_p0 out_p i_r_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_p1 out_p i_r_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_p2 out_p i_r_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_p3 out_p i_r_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Vstate_p out_mirror_p out_p 0
Xout_p out_mirror_p out_mirror_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xda_p0 i_a_p i_a_p r_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xda_p1 i_a_p i_a_p r_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_p0 p2_p i_a_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_p1 p2_p i_a_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_p2 p2_p i_a_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_p3 p2_p i_a_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xp2_p p2_p p2_p vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xdb_p0 i_b_p i_b_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_p1 i_b_p i_b_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_p2 i_b_p i_b_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_p3 i_b_p i_b_p b_p 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

Vreference_n r_n 0 {reference_n}
Xdr_n i_r_n i_r_n r_n 0 sky130_fd_pr__nfet_01v8 W=32 L=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
Xc1_n0 out_n i_r_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_n1 out_n i_r_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_n2 out_n i_r_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xc1_n3 out_n i_r_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Vstate_n out_mirror_n out_n 0
Xout_n out_mirror_n out_mirror_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xda_n0 i_a_n i_a_n r_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xda_n1 i_a_n i_a_n r_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_n0 p2_n i_a_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_n1 p2_n i_a_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_n2 p2_n i_a_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xm2_n3 p2_n i_a_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xp2_n p2_n p2_n vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=4 AD=2.32 AS=2.32 PD=16.58 PS=16.58
Xdb_n0 i_b_n i_b_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_n1 i_b_n i_b_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_n2 i_b_n i_b_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xdb_n3 i_b_n i_b_n b_n 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* CAPACITOR FLOOR
* Without an NMOS product device draining into the capacitor, its current comes from a
* mirror output. Four units at 800 nA under a diode of four stand in for that sink.
Isink_reference vdda sink_gate 800n
Xsinkd_0 sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsinkd_1 sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsinkd_2 sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsinkd_3 sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsink_0 sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsink_1 sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsink_2 sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Xsink_3 sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
Vsink sink_drain 0 dc 0.6 pwl(0 0 1m 0.6)

.control
set num_threads=1

* FILTER AS BUILT, AT REST
op
let filter_state_na = 1e9*i(viout)
let filter_iin_v = v(iin)
let filter_shift_v = v(xdut.c1) - v(xdut.xcore.b1)
let input_diode_v = v(iin) - v(xdut.xcore.b2)
let filter_shunt_na = 1e9*v(iin)/10e6
let filter_headroom_v = v(vdda) - v(iin)
let thermal_voltage = v(thermal)
let state = i(viout)
set state_current = "$&state"
set thermal_voltage = "$&thermal_voltage"
set filter_iin = "$&filter_iin_v"
set input_diode = "$&input_diode_v"
let reference_level = v(xdut.xcore.r)
set reference_level = "$&reference_level"
let vdd_level = v(vdda)
set vdd_level = "$&vdd_level"
echo "filter_state_na = $&filter_state_na"
echo "filter_iin_v = $&filter_iin_v"
echo "filter_shift_v = $&filter_shift_v"
echo "input_diode_v = $&input_diode_v"
echo "filter_shunt_na = $&filter_shunt_na"
echo "filter_headroom_v = $&filter_headroom_v"

* FILTER LOADING, AS THE LOADING BENCH
alterparam probe_filter = 1
reset
ac lin 1 10k 10k
let filter_loading_b1 = 1 + abs(v(xdut.xcore.b1))*$state_current/$thermal_voltage
echo "filter_loading_b1 = $&filter_loading_b1"
alterparam probe_filter = 0

* LEVEL SEARCH
* DC sweeps of this deck fall back to gmin stepping at every point and take minutes, so
* the capacitor floor and the two followers' levels come from slow ramps in a transient,
* each block on its own source. The ramps last 1 ms, far slower than either follower.
* The floor is the lowest drain level at which the sink gives 98% of its saturated
* current, which is extrapolated back from the line through 0.4 and 0.6 V so that the
* sink's own drain-induced slope does not count as lost saturation.
reset
tran 2u 1m
let sink = -i(vsink)
let drain = v(sink_drain)
let top = length(sink) - 1
let sink_top = sink[top]
let slope = 0
let sink_mid = 0
meas tran sink_mid find sink when drain=0.4
let slope = (sink_top - sink_mid)/0.2
let saturation = sink/(sink_top + slope*(drain - 0.6))
let floor_time = -1
meas tran floor_time when saturation=0.98
if floor_time > 0
  let capacitor_floor_v = 0.6*floor_time/1e-3
  echo "capacitor_floor_v = $&capacitor_floor_v"
  alterparam capacitor_p = $&capacitor_floor_v
  set floor = "$&capacitor_floor_v"
end

* With the PMOS capacitor at the floor, r is ramped. The flipped follower's r is the
* filter's own, and its capacitor is ramped.
alterparam reference_n = $reference_level
reset
tran 2u 1m
let state_p = i(vstate_p)
let state_n = i(vstate_n)
let time_p400 = -1
let time_p800 = -1
let time_n400 = -1
let time_n800 = -1
meas tran time_p400 when state_p=400n
meas tran time_p800 when state_p=800n
meas tran time_n400 when state_n=400n
meas tran time_n800 when state_n=800n
if time_p400 > 0
  let reference_p400 = 0.3 + 0.8*time_p400/1e-3
  set reference_p400 = "$&reference_p400"
end
if time_p800 > 0
  let reference_p800 = 0.3 + 0.8*time_p800/1e-3
  set reference_p800 = "$&reference_p800"
end
if time_n400 > 0
  let capacitor_n400 = 0.4 + 0.9*time_n400/1e-3
  set capacitor_n400 = "$&capacitor_n400"
end
if time_n800 > 0
  let capacitor_n800 = 0.4 + 0.9*time_n800/1e-3
  set capacitor_n800 = "$&capacitor_n800"
end

* AT REST, I_C1 = 400 NA
* Both blocks at once, since they share only the supply. The input-bias mirror is held
* at the filter's own iin level.
alterparam reference_p = $reference_p400
alterparam capacitor_n = $capacitor_n400
alterparam inbias_level = $filter_iin
reset
op
let pmos_state_400_na = 1e9*i(vstate_p)
let nmos_state_400_na = 1e9*i(vstate_n)
let pmos_shift_400_v = v(b_p) - v(c_p)
let nmos_shift_400_v = v(c_n) - v(b_n)
let inbias_filter_na = 1e9*i(vinbias)
set pmos_shift = "$&pmos_shift_400_v"
echo "pmos_state_400_na = $&pmos_state_400_na"
echo "nmos_state_400_na = $&nmos_state_400_na"
set pmos_state = "$&pmos_state_400_na"
set nmos_state = "$&nmos_state_400_na"
echo "pmos_shift_400_v = $&pmos_shift_400_v"
echo "nmos_shift_400_v = $&nmos_shift_400_v"
echo "inbias_filter_na = $&inbias_filter_na"
let pmos_loop_gate_v = v(i_r_p)
let nmos_loop_gate_v = v(i_r_n)
let pmos_reference_v = v(r_p)
echo "pmos_loop_gate_v = $&pmos_loop_gate_v"
echo "nmos_loop_gate_v = $&nmos_loop_gate_v"
echo "pmos_reference_v = $&pmos_reference_v"

alterparam drive_p = 1
alterparam drive_n = 1
reset
ac lin 1 10k 10k
let pmos_loading_400 = 1/abs(v(b_p))
let nmos_loading_400 = 1/abs(v(b_n))
echo "pmos_loading_400 = $&pmos_loading_400"
echo "nmos_loading_400 = $&nmos_loading_400"

alterparam drive_p = 0
alterparam drive_n = 0
alterparam probe_p = 1
alterparam probe_n = 1
reset
ac lin 1 10k 10k
let pmos_probe_400 = 1 + abs(v(b_p))*$pmos_state*1e-9/$thermal_voltage
let nmos_probe_400 = 1 + abs(v(b_n))*$nmos_state*1e-9/$thermal_voltage
echo "pmos_probe_400 = $&pmos_probe_400"
echo "nmos_probe_400 = $&nmos_probe_400"
alterparam probe_p = 0
alterparam probe_n = 0

* PEAK, I_C1 = 800 NA
alterparam reference_p = $reference_p800
alterparam capacitor_n = $capacitor_n800
reset
op
let pmos_state_800_na = 1e9*i(vstate_p)
let nmos_state_800_na = 1e9*i(vstate_n)
let pmos_shift_800_v = v(b_p) - v(c_p)
let nmos_shift_800_v = v(c_n) - v(b_n)
echo "pmos_state_800_na = $&pmos_state_800_na"
echo "nmos_state_800_na = $&nmos_state_800_na"
set pmos_state = "$&pmos_state_800_na"
set nmos_state = "$&nmos_state_800_na"
echo "pmos_shift_800_v = $&pmos_shift_800_v"
echo "nmos_shift_800_v = $&nmos_shift_800_v"

alterparam drive_p = 1
alterparam drive_n = 1
reset
ac lin 1 10k 10k
let pmos_loading_800 = 1/abs(v(b_p))
let nmos_loading_800 = 1/abs(v(b_n))
echo "pmos_loading_800 = $&pmos_loading_800"
echo "nmos_loading_800 = $&nmos_loading_800"

alterparam drive_p = 0
alterparam drive_n = 0
alterparam probe_p = 1
alterparam probe_n = 1
reset
ac lin 1 10k 10k
let pmos_probe_800 = 1 + abs(v(b_p))*$pmos_state*1e-9/$thermal_voltage
let nmos_probe_800 = 1 + abs(v(b_n))*$nmos_state*1e-9/$thermal_voltage
echo "pmos_probe_800 = $&pmos_probe_800"
echo "nmos_probe_800 = $&nmos_probe_800"
alterparam probe_p = 0
alterparam probe_n = 0

* INPUT LEVEL OF THE PMOS ARRANGEMENT
* The capacitor floor, one PMOS shift up to the loops' node, and the input diode as the
* filter has it.
let pmos_iin_v = $floor + $pmos_shift + $input_diode
let pmos_shunt_na = 1e9*pmos_iin_v/10e6
let pmos_headroom_v = $vdd_level - pmos_iin_v
echo "pmos_iin_v = $&pmos_iin_v"
echo "pmos_shunt_na = $&pmos_shunt_na"
echo "pmos_headroom_v = $&pmos_headroom_v"
alterparam inbias_level = $&pmos_iin_v
reset
op
let inbias_pmos_na = 1e9*i(vinbias)
echo "inbias_pmos_na = $&inbias_pmos_na"
.endc
.end
