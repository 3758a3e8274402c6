* AWAKE STATE
* Included in a deck's control section after its code and range are set, with the variable
* awake_stop holding the length of the wake-up record. The filter wakes as the sequencer
* wakes it (benches/awake_fixture.sp), and the end of the record becomes the nodeset of the
* operating point that the deck's analysis then starts from. From nothing, at ss, -40 C and
* 1.98 V, every DC method failed and ngspice's transient op stopped with the gigaohm filters'
* nodes away from their DC level, a state that the wake-up never reaches.
* The run stops with no figure when a checked node still moves by more than awake_drift over
* the record's last fifth, or when the operating point lies away from the record's end: the
* core by more than awake_gap against vr, and vr by more than awake_gap_vr. vr holds for
* seconds the few mV at which pre leaves it (up to 4.6 mV over the mismatch run), and the core
* follows it, while the wrong states seen lie 70 mV and more away. Index vectors carry no
* underscore, which ngspice does not read inside a list index.
set awake_names = ( c1 c2 b1 b2 r i_r i_a i_b iin vr core_out p2 p2d_source p2o_source yb1 yb2 yr iout ref i_core i_vc i_dac i_auxin i_auxout i_inb vp vpre line code0_n code1_n code2_n code3_n code4_n vc_filter dac_filter inbias_gate inbias_filter )
set awake_nodes = ( xdut.c1 xdut.xcore.c2 xdut.xcore.b1 xdut.xcore.b2 xdut.xcore.r xdut.i_r xdut.i_a xdut.i_b iin xdut.vr xdut.core_out xdut.xcore.p2 xdut.xcore.p2d_source xdut.xcore.p2o_source xdut.xcore.yb1 xdut.xcore.yb2 xdut.xcore.yr iout xdut.ref xdut.i_core xdut.i_vc xdut.i_dac xdut.i_auxin xdut.i_auxout xdut.i_inb xdut.vp xdut.vpre xdut.line xdut.code0_n xdut.code1_n xdut.code2_n xdut.code3_n xdut.code4_n xdut.xvc.filter_bias xdut.xdac.filter_bias xdut.xinbias.gate xdut.xinbias.filter_bias )
* the first ten, the core and its input
set awake_checked = 10
set awake_drift = 2e-3
set awake_gap = 5e-3
set awake_gap_vr = 20e-3

* WAKE-UP
* A record whose core still moves over its last fifth is run once more at four times its
* length, as a filter far from its designed Q rings for longer, before the run stops.
set awake_length = $awake_stop
set awake_done = 0
repeat 2
  if $awake_done = 0
    alterparam asleep = 1
    reset
    foreach awake_node $awake_nodes
      save v($awake_node)
    end
    tran 0.5u $awake_length 0 1u
    set awake_plot = $curplot
    let awake_last = length(time) - 1
    let awake_end = time[awake_last]
    set awake_record = "$&awake_end"

* SETTLING OF THE CORE
* Peak to peak over the last fifth, from the points after its start.
    let awake_late = time ge 0.8*awake_end
    let awake_first = length(time) - floor(mean(awake_late)*length(time) + 0.5)
    let awake_largest = 0
    set awake_largest_at = none
    let position = 0
    repeat $awake_checked
      let position = position + 1
      set awake_node = $awake_nodes[$&position]
      let awake_window = v($awake_node)[awake_first, awake_last]
      let awake_swing = vecmax(awake_window) - vecmin(awake_window)
      if awake_swing > awake_largest
        let awake_largest = awake_swing
        set awake_largest_at = $awake_node
      end
    end
    let awake_largest_mv = 1000*awake_largest
    set awake_drift_found = "$&awake_largest_mv"
    set awake_drift_at = $awake_largest_at
    if awake_largest > $awake_drift
      let awake_longer = 4*awake_end
      set awake_length = "$&awake_longer"
    else
      set awake_done = 1
    end
  end
end
if $awake_done = 0
  echo "error: awake_control: $awake_drift_at moves by $awake_drift_found mV over the last fifth of $awake_record s of wake-up, not settled"
  quit 1
end

* NODESETS FROM THE END OF THE RECORD
let position = 0
foreach awake_name $awake_names
  let position = position + 1
  set awake_node = $awake_nodes[$&position]
  let end_$awake_name = v($awake_node)[awake_last]
  let awake_value = v($awake_node)[awake_last]
  alterparam awake_$awake_name = $&awake_value
end

* AWAKE OPERATING POINT
alterparam asleep = 0
reset
op
let awake_offset = v(xdut.vr) - {$awake_plot}.end_vr
let awake_offset_mv = 1000*awake_offset
set awake_offset_found = "$&awake_offset_mv"
if abs(awake_offset) > $awake_gap_vr
  echo "error: awake_control: the operating point puts vr $awake_offset_found mV from the end of the wake-up"
  quit 1
end
let awake_largest = 0
set awake_largest_at = none
let position = 0
repeat $awake_checked
  let position = position + 1
  set awake_node = $awake_nodes[$&position]
  set awake_name = $awake_names[$&position]
  let awake_distance = abs(v($awake_node) - {$awake_plot}.end_$awake_name - awake_offset)
  if awake_distance > awake_largest
    let awake_largest = awake_distance
    set awake_largest_at = $awake_node
  end
end
let awake_largest_mv = 1000*awake_largest
set awake_gap_found = "$&awake_largest_mv"
if awake_largest > $awake_gap
  echo "error: awake_control: the operating point lies $awake_gap_found mV from the end of the wake-up at $awake_largest_at, against vr"
  quit 1
end
echo "awake state: $awake_record s of wake-up, drift $awake_drift_found mV at $awake_drift_at, operating point $awake_gap_found mV from its end at $awake_largest_at against vr, vr $awake_offset_found mV"
