pellogfilter follower stability, closed-loop transfer of the three flipped followers
.param code = 31
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/filter_fixture.sp
.param probe1 = 0 probe2 = 0 prober = 0
* test currents into the follower inputs
Iprobe1 0 xdut.c1 dc 0 ac {probe1}
Iprobe2 0 xdut.xcore.c2 dc 0 ac {probe2}
Iprober 0 xdut.vr dc 0 ac {prober}

.control
set num_threads=1

* C1 FOLLOWER
alterparam probe1 = 1
reset
ac dec 40 1k 100meg
let gain = db(v(xdut.xcore.b1)/v(xdut.c1))
meas ac peak_b1 max gain
meas ac bw_b1 when gain=-3
let bandwidth_b1_mhz = bw_b1/1e6
echo "peaking_b1_db = $&peak_b1"
echo "bandwidth_b1_mhz = $&bandwidth_b1_mhz"
alterparam probe1 = 0
reset

* C2 FOLLOWER
alterparam probe2 = 1
reset
ac dec 40 1k 100meg
let gain = db(v(xdut.xcore.b2)/v(xdut.xcore.c2))
meas ac peak_b2 max gain
meas ac bw_b2 when gain=-3
let bandwidth_b2_mhz = bw_b2/1e6
echo "peaking_b2_db = $&peak_b2"
echo "bandwidth_b2_mhz = $&bandwidth_b2_mhz"
alterparam probe2 = 0
reset

* REFERENCE FOLLOWER
alterparam prober = 1
reset
ac dec 40 1k 100meg
let gain = db(v(xdut.xcore.r)/v(xdut.vr))
meas ac peak_r max gain
meas ac bw_r when gain=-3
let bandwidth_r_mhz = bw_r/1e6
echo "peaking_r_db = $&peak_r"
echo "bandwidth_r_mhz = $&bandwidth_r_mhz"

.endc
.end
