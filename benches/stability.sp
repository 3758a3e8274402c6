pellogfilter follower stability, closed-loop transfer of the three flipped followers at both ends of both ranges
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
echo "setting follower peaking_db bandwidth_mhz" > stability.txt

* SETTINGS
* Every current on the followers scales with I, so each follower runs at the lowest and the
* highest I of both ranges.
foreach high_now 0 1
foreach code_now 0 31
  alterparam code = $code_now
  alterparam high = $high_now
  set setting = "code_{$code_now}_high_{$high_now}"

* C1 FOLLOWER
  alterparam probe1 = 1
  reset
  ac dec 40 1k 100meg
  let gain = db(v(xdut.xcore.b1)/v(xdut.c1))
  meas ac peak max gain
  meas ac bandwidth when gain=-3
  let bandwidth_mhz = bandwidth/1e6
  echo "$setting b1 $&peak $&bandwidth_mhz" >> stability.txt
  alterparam probe1 = 0

* C2 FOLLOWER
  alterparam probe2 = 1
  reset
  ac dec 40 1k 100meg
  let gain = db(v(xdut.xcore.b2)/v(xdut.xcore.c2))
  meas ac peak max gain
  meas ac bandwidth when gain=-3
  let bandwidth_mhz = bandwidth/1e6
  echo "$setting b2 $&peak $&bandwidth_mhz" >> stability.txt
  alterparam probe2 = 0

* REFERENCE FOLLOWER
  alterparam prober = 1
  reset
  ac dec 40 1k 100meg
  let gain = db(v(xdut.xcore.r)/v(xdut.vr))
  meas ac peak max gain
  meas ac bandwidth when gain=-3
  let bandwidth_mhz = bandwidth/1e6
  echo "$setting r $&peak $&bandwidth_mhz" >> stability.txt
  alterparam prober = 0

end
end
.endc
.end
