# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs at tt unless a corner is named.

## Reference self-cascode in strong inversion
- Seen: the first AC run of the core gave fc 8.4 kHz for 16 kHz expected, and the followers
  passed only 0.6 to 0.78 of the capacitor voltage.
- Cause: the bottom device of plf_vc was 1000 times weaker than the top one. At 250 nA it ran
  in strong inversion, so vc sat at 0.59 V and the reference node r at 0.5 V. The followers'
  input devices were left with 40 mV across them and dropped into triode.
- Fix: two W2 L4 bottom devices in series. vc is now 0.18 V and the follower gain 0.99.

## Source slope factor of nfet_01v8
- Seen: with I = 78 nA the core gave fc 14 kHz (16 kHz expected) and Q 0.82 with I_Q = 1.40 I
  (0.714 expected). With the real DAC and I_Q mirror Q reached 0.90 at the top code.
- Cause: in weak inversion with the bulk grounded, the kit's nfet_01v8 follows
  exp(-V_S / (m V_T)) with m from 1.17 at 4 nA a square to 1.32 at 95 nA a square, not m = 1.
  Every state time constant grows by m, and Q moves because the loops run at unequal densities.
- Fix: I_LSB raised by 13% (15 reference units in plf_dac instead of 17) and I_Q set to
  1.67 I (10 against 2 and 2 against 6 units in plf_iq). fc and Q now land on the plan's
  table at tt. The spread of m over temperature and process remains part of the tuning spread.

## Filtered reference leaked
- Seen: a pseudo-resistor and 4 pF between vr and the reference follower moved r by 0.27 V,
  and by 74 mV once the wells were tied to the middle node.
- Cause: junction and gate leakage of the follower, in the pA range, through a resistance of
  tens of GOhm.
- Fix: the filter was removed. vr carries 4 pF to ground and the follower reads it directly.

## Low-Vt power-down switches
- Seen: at ff, 85 C a pfet_01v8_lvt switch of W1 L0.35 leaked 99 nA with 0.2 V across it, which
  stole current from the live mirror.
- Fix: every power-down switch on a PMOS gate is pfet_01v8 (6.6 fA for W0.42 L1).

## DC gain of the core
- Seen: 0.92 (-0.7 dB) from input to output at tt, with the function row's limit at -1 dB.
- Cause: the devices on r and on b1, b2 run at different current densities, so the slope
  factor m differs around the input and output loops.
- Fix: the input product device M1 is 7.5% wider than one unit. The fundamental at 1 kHz is
  now 194.5 nA for 200 nA in (thd bench, tt, schematic).

## Sequencer counted wrongly at transistor level
- Seen: in the kit's transistors the precharge lasted 2, 4, 18 or 41 cycles for count 32 (33
  expected), depending on the simulator's step. The RTL and the gate-level netlist with the
  kit's Verilog models pass the logic bench.
- Cause: with ngspice's default truncation tolerance (trtol 7) one time step can cover a
  flip-flop's clock-to-output delay and the next stage's setup, so a register takes the value
  that its neighbours produce on the same edge. A 5 ns clock edge through 1 kOhm, beyond the
  cells' characterised slew, made it worse.
- Fix: a clkbuf_4 on the clock input (added in synthesis), and `.options trtol=0.1` in every
  clocked bench. A standalone run then gives 33 cycles at steps of 20 ns and 100 ns alike,
  where a fixed 0.5 ns step was needed before. This fix held by chance and cost too much time
  (next entry).

## Clocked runs over their time limit
- Seen: CI took 33 minutes on 8 cores, with clocked plf_top runs of 12 to 25 minutes. A 60 us
  function record at tt took 145 s with trtol 0.1 and 33 s with the default (this machine,
  standalone runs).
- Cause: trtol 0.1 held every step small for the whole record, though the flip-flops need
  short steps only while they switch. It did not cure the counter either. For count 32 the
  precharge lasted 1 cycle at trtol 0.5, 1 cycle at trtol 2, half a cycle at trtol 3 and 32
  cycles at the default. A flip-flop misses its edge, or flips with its input steady, when
  one step spans the clock buffer's switching and the flip-flop's response. Those fall 2.6 to
  4.2 ns into the 5 ns clock edge, from ff_hot to ss_cold. One breakpoint in mid-edge was not
  enough: at ss_cold remaining1 then missed a decrement.
- Cause of the rest: each wake bench carried its unpowered reference plf_filter, some 40% of
  the devices, through the whole clocked transient.
- Fix: the clock is one PWL period, repeated, whose inner points lie on the straight 5 ns
  edge, 0.5 ns apart from 2.5 to 4.0 ns rising and 3.0 to 4.5 ns falling. Each is a
  breakpoint, so ngspice takes short steps where the flip-flops act and the default trtol
  serves the rest. The precharge then lasts 33 cycles at tt, ss_cold and ff_hot, and the
  output at 60 us agrees with the trtol 0.1 run within 0.001%. The clocked benches use KLU.
  The wake benches are command benches that solve the awake reference filter in an
  operating-point run of its own before the transient.

## Wake-up ran into a latched state
- Seen: the first clocked runs at tt gave a function gain of 17 dB and a supply current of
  184 uA. The output sat near zero for 110 us after wake, then at 3.9 uA for 150 us.
- Cause: the DAC copies and I_Q took 0.1 to 0.5 ms to start, longer than the precharge, and
  C1 sat near 0 V after power-down while vr could only source 250 nA to lift it. With C2 high
  and C1 low, I2 ran far above I1 and held C2 up until I_Q arrived. I_C1 meanwhile pulled
  the output mirror hard.
- Fix: C1 and C2 are parked at vdda in power-down, so the precharge only discharges them into
  vr, whose diode sinks fast. The bias side kicks its slow diode nodes through preset
  capacitors as pd falls. At tt the output now settles in 91 us (wake_high) and the
  function gain is -0.32 dB.

## Dynamic range short of 50 dB
- Seen: 610 pA rms of output noise at tt (47.3 dB) and 633 pA at ss_cold, noise bench, code 9,
  against 447 pA for 50 dB.
- Cause: the largest contributors are the two iref diodes of plf_bias (176 pA each), whose
  noise reaches vr through i_vc, then the r-side loop devices xdr and xm1 (about 150 pA each,
  shot noise times I_C1/I), then plf_vc's own devices (about 220 pA together).
- Attempt 1: a pseudo-resistor low-pass on vr, removed because of leakage (above).
- Attempt 2: a 3 GOhm and 10 pF low-pass on the input-bias mirror gate, bypassed during pre.
  It cut the input-bias chain's share from about 134 to 40 pA, and the total from 639 to
  610 pA at tt. The row stayed open.
- Attempt 3, with the per-block listing of the noise bench:
  - An ideal noiseless low-pass on vr gave 488 pA (49.2 dB). The iref diodes and plf_vc
    leave the listing.
  - Low-passes on the loop diodes' gates (a pseudo-resistor to the product devices' gates,
    a MIM to the diode's source) gave 398 pA, but THD rose from 0.37 to 2.9%, the 1 kHz
    gain fell by 16% and Q rose from 0.72 to 0.88. With the bulk at vss a diode's gate
    follows its source with slope m, and a capacitor passes slope one, so the loops lost
    the translinear law. A MIM of 100 pF changed nothing, which ruled out the divider.
  - The bottom plates of C1 and C2 on vr gave 393 pA without a filter, but THD 1.66% and
    up to 2.5 dB of follower peaking. vr is a 136 kOhm diode node, and the capacitor
    currents move it.
  - A pseudo-resistor at zero gate-source voltage, about 1e11 Ohm, stopped the operating
    point: gmin and source stepping failed, the transient fallback left vr unsettled, and
    tune read 0.56 kHz at tt. A four-device chain feeding the replica did the same at
    ss_cold.
- Fix:
  - vr is low-passed in plf_vc by a series device biased from a replica at about 1 nA
    (0.7 to 11 GOhm over the corners) and 20 pF, bypassed during pre. Every device on vr
    sits in a well on vp, so the leak of the first attempt has no path. vr is within 5 uV
    of vp at every corner.
  - The diodes of I on r, a and b carry 4 I in four times the W/L, fed by copies four
    times larger. Their shot noise and the copies' fall by half in amplitude.
  - The followers run at 500 nA.
  - 400 pA at tt (50.97 dB), 412 at ss_cold (50.72) and 415 at ff_hot (50.66), schematic,
    signoff sim of the noise bench on commit bfeda50. THD is 0.37, 0.42 and 0.29%.

## Follower peaking with the larger diodes
- Seen: with the diodes at 4 I and the followers at 500 nA, the 0.8 pF compensation gave
  1.7, 1.9 and 4.0 dB of peaking (b1, b2, r) at the top code, tt.
- Cause: the larger diodes load b1, b2 and r, so the second pole of each follower falls
  toward the crossover, which the higher current had raised.
- Fix: 6 pF on each follower's high-impedance node. The worst setting of the four now
  reads 0.81 to 0.87 dB (b2), on commit bfeda50.
- Cost: the slower followers raise Q at the top code. Q at tt, code 31 of the high range,
  went from 0.766 to 0.808, and 2 of 30 mismatch samples passed 0.85.

## MIM units clamped by the generator
- Seen: the kit's cap_mim_m3_1 generator drew the 30.5 um units of C1 and C2 and the 44.6 um
  decoupling plate at 30 um, with a warning only, so LVS would have missed 3% of C.
- Cause: its defaults hold wmax and lmax at 30 um, the range that the model was fitted on.
- Fix: the layout script passes wmax and lmax of 50 um. DRC holds no such limit.
- The 54.8 um follower plates of the quieter core are past 50 um, so the limit is now 60 um.

## Generators broken by a procedure named snap
- Seen: the first run of the layout script stopped inside the generator with a non-numeric
  operand.
- Cause: a rounding procedure named snap replaced Magic's own snap command, which every
  generator calls to save and restore the grid.
- Fix: the procedure is on_grid.

## Identical devices at one point
- Seen: Magic refused the second of two equal devices with "Can't place a cell on an exact
  copy of itself", and the devices that followed were never placed.
- Cause: each device was generated at the origin and moved afterwards, and equal parameters
  give the same cell.
- Fix: each device is generated at a point of its own before it is moved into place.

## MIM plate spacing to other metal3
- Seen: Magic's full rules gave 373 capm.11 errors between the array and the first
  compensation capacitor, and between the small capacitors.
- Cause: capacitors stood 1 um apart, so the bottom plate of one came within 1.2 um of the
  next one's MIM plate, where 1.34 um is the minimum.
- Fix: capacitors stand 3 um apart, transistors still 1 um.

## Wire loads in the schematic
- Seen: LVS refused the core's schematic at once.
- Cause: the estimated wire loads Cw_* are ideal capacitors, which no layout can hold.
- Fix: they are deleted. The extraction now carries the wiring.

## Extracted fc 6% low
- Seen: the whole filter's tune bench at tt gave 15.14 kHz at code 9 with the first extracted
  core, against 16.16 kHz on the schematic. C1 and C2 each had 1.79 pF of wiring to vss and
  0.29 pF between them.
- Cause: the generator covers the whole MIM plate with contacts and metal4, and Magic counts
  metal4 over the plate as 0.084 fF/um2 to the bottom plate. The metal5 strips of C1 also
  crossed the metal4 of C2's units.
- Fix: the contacts cover a fifth of each plate's width, and a metal4 bar takes each unit to
  its own strip only. Wiring is now 0.74 pF on each, 22 fF between them, and the core bench
  gives 15.94 kHz against 16.42 kHz on the schematic.

## Preset kicks right at one corner only
- Seen: the function bench read -19.1 dB at ss_cold and neither wake bench settled within 2%
  there, while tt passed with the coupling-capacitor kicks of the bias side.
- Cause: the DAC's sum line carried 3,200 um2 of gate and was slewed by I itself, 8 nA at the
  low range's code 0, and plf_iq's gates by I and I_Q. A kick that lands one line near its
  working level at one corner is far from it at another, and the rest is slewed by nA.
- Fix: every copy of I and I_Q is a steering array of W0.42 L20 units with drain switches on
  one PMOS line, which carries a fixed 400 nA at every code. The kicks are gone. The bias
  start bench times every line from the fall of pd.

## Wide bit devices made the DAC non-monotonic
- Seen: with each bit drawn as one device of 2^k unit widths, fc fell from code 7 to code 8
  (4.29 to 4.03 kHz) and from code 15 to code 16 in the tt sweep, and the low range's lowest
  code reached 2.27 kHz at ff_hot.
- Cause: the narrow-width shift of the threshold of pfet_01v8_lvt. A W0.42 device carries
  more current per micron than a W3.36 one, by a margin that grows in weak inversion and with
  temperature.
- Fix: every group is made of W0.42 L20 units, and so is the DAC diode, so the shift cancels
  at every corner. The low range's extra diode width is W0.42 L5 units.

## A weaker input-bias filter moved the operating point
- Seen: with the replica of the input-bias filter at 0.5 nA, the operating point at ss_cold
  gave 57 nA at iout for 400 nA in at five of ten codes, with C1 and C2 near 0.87 V, and the
  tune bench failed there. A transient from the right state held it.
- Cause: the core has a second DC solution at ss_cold (see the core-states bench). A weaker
  series device on the filtered gate let gmin stepping take the solver into it.
- Fix: the replica stays at 1 nA. The filter capacitor is 2 pF, so the pole is five times
  higher than before and the input line settles within the precharge at ss_cold.

## Short tops starved the core and V_C mirrors
- Seen: plf_bias units with W10 L0.25 self-cascode tops gave 25 nA where the reference gave
  36 nA at ss_cold, and the awake operating point there put I_C1 at 57 nA.
- Cause: at L0.25 the top's threshold rises at ss_cold, so the bottom device sits at 20 mV
  and the unit no longer copies the reference diode.
- Fix: every top in plf_bias is at least L0.5.

## Smaller units raised the noise of iref
- Seen: with W4 L2 units in plf_bias and the DAC line unfiltered, the noise bench read 699 pA
  at tt (46.1 dB), from 610 pA, with the two iref diodes at 313 pA each.
- Cause: the DAC line now carries 400 nA from iref with little capacitance, so the reference's
  noise reaches I up to tens of kHz, where the old sum line's 28 pF had filtered it. The
  smaller units also have four times the flicker.
- Fix: the copies' line follows the DAC diode through a weak-inversion series device of some
  100 MOhm, shorted while pre is high. The noise bench reads 618 pA at tt.

## A series filter chain pulled the DAC line after pre
- Seen: with sixteen PMOS devices in series as the DAC line's filter, every copy ended 2%
  low at ss_cold, 250 us after pre.
- Cause: the chain's inner nodes sit on 1 pF of channel that the bypass does not reach. They
  lagged the line through pre and shared their charge with it afterwards.
- Fix: one series device biased in weak inversion from a replica, as in the input-bias filter.

## DAC units leaked into the loop diodes in power-down
- Seen: 254 nA in the powerdown bench at ff_hot, 85 C, against 6.5 nA before.
- Cause: in power-down the DAC line sits at vdda, but the code switches stayed closed, and
  the lvt units' leakage lifted i_r until the product devices conducted from the output
  mirror's sleep switch into the b1 follower.
- Fix: each code line is a NAND with pd_n, so every switch opens in power-down. 5.2 nA at
  ff_hot.

## Loop diodes slow at the low range's code 0
- Seen: in the bias-start bench the copies, I_Q and the input bias are within 1% by 19 to
  22 us at tt and 26 to 29 us at ss_cold, but the loop diodes' V_GS takes 50 us (i_r) to
  290 us (i_b) at the low range's code 0.
- Cause: i_r, i_a and i_b carry some 1 pF of loop-device gate, charged by I itself (6 nA),
  and their sources r, b1 and b2 move with the capacitors after pre, which also moves V_GS
  through the body effect.
- Fix: open. It needs the core: smaller loop devices on the diode nodes, the diodes at a
  multiple of I, or a precharge that leaves C1 and C2 at their working voltages.

## Loops running during pre pulled the core into its limit cycle
- Seen: with every bias line within 1% before the fall of pre, wake_high at ss_cold still
  ended 38% off its settled level and the function bench read -31.6 dB there.
- Cause: at ss_cold the precharge holds C1 and C2 near 1.2 V for most of pre, since it only
  discharges them into vr. Once the copies of I and the input bias arrive, the product
  devices sink far more than the 250 nA that vr can source, C2 and vr fall below the working
  point, and at the release b1 sits at vss with I_C1 near 3.7 uA, which the b1 follower
  cannot sink.
- Fix: each copy of I runs into vss while pre is high and turns into its loop diode at the
  fall of pre. wake_high at ss_cold then settles in 73.6 us.

## The input-bias bypass moved the smaller filter capacitor
- Seen: the input bias fell 1.07% at the fall of pre at ff_hot and crept back over
  milliseconds, once the filter capacitor was 2 pF.
- Cause: the channel charge of the W2 bypass went onto the filtered gate.
- Fix: the bypass is W0.5. The input bias is within 1% by 16 to 27 us at the three corners.

## Function at ss_cold with the tone present through the wake-up
- Seen: the function bench reads -30.5 dB at ss_cold, with iout held at 3.75 uA from 50 us
  on, while wake_high, the same wake-up without the tone, settles in 73.6 us.
- Cause: the core at ss_cold has a second stable state, b1 at vss with I_C1 near 3.7 uA,
  which the core-states bench also reaches from C1 high and C2 low at both its settings. The
  release with 200 nA peak on the input lands in it. Holding the input bias off through pre
  as well saved the run with the tone and lost the one without it, so the basin is wide.
- Fix: open. It needs the core, for example a b1 follower that sinks the largest I_C1 the
  loops can produce, or a clamp that keeps b1 within a V_GS of r.

## Second stable state of the core at ss_cold
- Seen: the core_states bench at ss_cold, from C1 low with C2 high at code 9 of the high
  range, ended with c2 at 1.36 V and I_C1 near 3.7 uA, against 339 nA from the operating
  point. The other three starts settled.
- Cause: with c2 high the b2 follower's input device takes more than its source gives, so its
  shunt turns off and b2 rises with c2. i_a follows b2, Xm2 enters strong inversion, and the
  I2 mirror pushes c2 further up, while Xm1 and the input side saturate first.
- Fix: each side of the I2 mirror sits under a matched limiter, a copy of the followers' bias
  at 20 times its W/L. It caps I2 at about 5 uA and is in triode below that. A series device
  in the output branch alone was tried first and raised I_C1 by 11%, because it was off at
  its gate level and took the mirror's drain with it. With the matched pair all four starts
  settle within 0.3% of the operating point at ss_cold, tt and ff_hot, THD and dynamic range
  unchanged.

## Filtered reference at the end of pre
- Seen: with the quieter core and the steering DAC, the bias-start bench at ss_cold found vr
  0.078 V low after pre, and the function bench read +8.3 dB and -31.4 dB in two variants.
- Cause: vr is held by the filter for tens of milliseconds after pre, so it keeps whatever
  level it had when pre fell. At ss_cold i_vc starts some 20 us into pre, and vp must charge
  the filter capacitor from 250 nA. When C1 and C2 discharged into vp it rose by 0.12 V.
  After pre, the core's settling moved r by 0.3 V, and the followers' gates carried 15% of
  that onto a 4 pF filter capacitor.
- Attempts, none landed:
  - A precharge replica at four times the current, on during pre only, took the capacitors'
    charge off vp. vr then came up late instead.
  - The bypass fed from that replica, and a T-switch whose middle sits at vp after pre so the
    off switch sees no voltage. vr still fell 45 mV after pre through the followers' gate
    capacitance.
  - 20 pF instead of 4 pF. The operating point then failed at code 31 of the low range at tt.
- The filter stays as it was first landed here, bypassed to vp during pre, with 20 pF. The
  bias-start, function and wake rows at ss_cold stay open with it.

## Operating point with a gigaohm node
- Seen: tune at one corner or another read 0.15 to 0.9 kHz at a range's top code, after
  gmin and source stepping failed and the transient fallback left vr unsettled.
- Cause: vr's only DC path is the filter's series device. Which corner fails moved with the
  replica's ratio (100, 400) and with unrelated changes elsewhere.
- Fix: the replica at 100 times the series W/L, which solved every tune and noise point at
  tt, ss_cold and ff_hot on this circuit. The fragility is a design risk in itself and is
  listed with the open rows.

## Copies of 4 I from short units
- Seen: copies built from four W0.42 L20 units per unit of I quadrupled the DAC's device
  count, and wake_low at ss_cold passed its 12-minute limit.
- Attempt: one W0.42 L5 unit per unit of I. fc rose by 13% and Q by 0.09 at tt, because a
  quarter length gives more than four times the current, and the operating point failed at
  the low range's top code at tt.
- Kept: the four L20 units. In the clean-clone CI of commit e8e7193 wake_low at ss_cold took
  10 minutes 26 s against its 12-minute limit and met the row (238.2 us). In the working run
  before it, with other jobs on the machine, the same run passed the limit, so the margin is
  small on a slower machine.

## DAC line slewed by its own 400 nA
- Seen: at ss_cold the bias-start bench found every copy of I near zero through pre and at
  11% of its value at the fall of pre, still 26% at 150 us. The function bench read
  -13.6 dB there. The vr error noted above was the smaller part.
- Cause: the line holds some 13 pF of copy gates and starts from vdda. It moves only once
  ref is up, 17 us after the fall of pd at ss_cold, and 400 nA slews it at 30 mV/us, so it
  was 0.12 V short of its level when pre fell. After pre it follows the diode through the
  filter, whose time constant is near a millisecond.
- Fix: a boost during pre only. Sixteen more plf_bias units sink 800 nA from the diode, and
  100 more diode units (72 more in the low range's group) join it through a switch, so the
  diode keeps its density and the line its level. The line now settles by 36 us at ss_cold,
  and the function bench reads -0.41 dB there (schematic, signoff sim of the function bench
  on the boosted circuit).
- Still open: the bias-start row, with the copies 1.45% off at ss_cold (low range, code 0)
  and 1.02% at tt (high range, code 31) at the end of the record. ref's own tail sets the
  rest, and more boost units on ref slow ref itself.

## A stronger vp during pre
- Seen: at ss_cold vp stood at 0.80 V through pre against 0.674 V awake, and vr kept it.
- Cause: C1 and C2 are parked at vdda and discharge into vp through NMOS switches whose
  source sits at vp, so at ss_cold they barely conduct and hold vp up for all of pre.
- Attempt, not landed: a copy of the V_C self-cascode and its source at four times the
  current, switched in during pre. vr then ended within 0.5% at ss_cold at code 9 of the
  high range, but at tt at the low range's code 0 it fell to 8.8% below its level when the
  input bias arrived during pre, against 2.8% without the copy.
- Landed later in another form, with C1 and C2 on a copy of their own, under "Reference line
  slow to start".

## Block operating points of the whole filter at every code
- Seen: the model bench's first block run took the copies of I from an operating point of
  the whole filter at each of the 64 codes. Each needed gmin stepping, 4.3 s at tt, and the
  low range's code 10 had not solved after 2.5 minutes.
- Fix: plf_bias, plf_dac and plf_iq alone, each copy into a source at its load's working
  voltage from one operating point of the awake filter. An operating point takes 0.16 s, and
  a copy moves by 0.013% against the same copy in place.

## Model response taken before the bias start ended
- Seen: the model's record at the high range's code 31 read 74 degrees of phase at its
  lowest tone, and at code 9 the model's fc was 0.5% off its own parameters.
- Cause: the high range's copies take 256 us to hold within 1% at tt. The response bench
  ended pre after 40 us, so the model held its states into the settling time and the window.
- Fix: the bench holds pre for the range's measured delay plus 5 us.

## Model without the output mirror's phase
- Seen: at tt the model's fc read 0.28% high at 1.14 kHz and 2.2% high at 16.4 kHz, so the
  top code near 41 kHz would have read about 5% high.
- Cause: the core sweep takes I_C1 at the core's output, while the transistors' fc is taken
  at iout. plf_outmirror lags 1.2 degrees at 16.8 kHz, which alone moves fc by 1.4%.
- Fix: (13c) passes I_C1 through one pole at the mirror's phase lag at 32 kHz, from a run of
  plf_outmirror alone (787 kHz at tt). The worst error fell to 0.35%.

## Model wake-up held by the bias-start delay
- Seen: in the logic bench (Icarus, model at tt) the high range's wake-up at code 9 with
  count 32 reads 292.1 us into the 2% band, against 100 us in the specification and 72.7 us
  for the transistors (wake_high, tt, commit b49c149). The model's output is zero until 256
  us after the fall of pd. The low range reads 300.2 us against 400.
- Cause: the model holds its loops until start_delay_high, the time for every copy of I to
  hold within 1% at the high range's code 31. Those copies reach 98% in 40 us and creep for
  200 us more, and the one delay serves every code of the range. The typical parameter file
  was also written before the boost of the DAC line during pre.
- Fix: the bias start is now the time for every copy to hold within 2%, the band of the
  wake-up rows, and the parameter file comes from the current circuit. start_delay_high is
  22.4 us at tt, and the model's high-range wake-up reads 68.7 us.

## wake_low at its time cap
- Seen: in the clean-clone CI of commit 6486665 wake_low passed its 12-minute cap at tt,
  ss_cold and ff_hot, where the run of cea07bc, with the same circuit, met the row in time.
- Cause: wake_low's 450 us record with a 1 MHz clock runs some 10 minutes on a free core, and
  in the middle of CI thirteen clocked runs share eight cores.
- Fix, first part: each group of equal units in plf_dac, plf_iq and plf_bias is now one kit
  instance with m, and mult scales the kit's mismatch to the group's sum. The clocked netlist
  has some 550 devices fewer. A 150 us piece of the tt wake_low record, run side by side with
  the old netlist, took 236 s against 371 s with the same 11611 time points, and gave the same
  figure (293.87 us at tt). The wake benches save only the two vectors that they write.
- Fix, second part: the wake benches keep the clock's inner edge points only for the cycles
  in which the sequencer acts, then run on with plain 5 ns edges, and wake_low's record is
  410 us. At ss_cold wake_low took 18381 time points and 393 s alone on a core (the earlier
  tt record took 34363), and 9.1 minutes with four runs at once. wake_high at ss_cold gave
  the same figure as with the full clock, 65.44 us.
- Then seen: in the clean-clone CI of commit b6c1847 (18 minutes, 281 passed, 1 failed) every
  wake run met its row in time, but the function bench at ff_hot passed the 12-minute cap.
  Its 300 us record still had the full clock.
- Fix, third part: benches/clock.tcl writes the clock of the function deck too, and `make`
  builds the clocks of all three long decks into build/ from their count and wake edge. The function bench at tt took 4.7 minutes
  with two runs at once and read -0.31547 dB, against -0.31546 dB with the full clock in that
  CI run.

## Reference line slow to start
- Seen: with C1 and C2 precharged from a copy of vp, so that their charge no longer lifted vp,
  wake_high at ss_cold ended 43.8% off. vr stood at 0.59 V against vp's 0.674 V when pre fell,
  r sank to 0.05 V and the core left its working point.
- Cause: iref alone charges the reference line, some 3 pF of unit gates since the DAC line
  boost joined it, so at ss_cold ref, i_vc and vp rose only some 20 us into the 33 us
  precharge. Before, the capacitors' charge had lifted vp early and hidden this.
- Fix: a metered kick into ref at the rise of pre (plf_bias), C1 and C2 precharged from their
  own copy vpre (plf_vc, a new port of plf_core), and a pre-only copy of vp's self-cascode
  joined to vp through a low-Vt switch, so vr reaches vp's level within a few us. At ss_cold
  ref is up 1 us into pre and vr ends 0.7 mV from vp. wake_high reads 65.45, 78.22 and
  70.20 us at ss_cold, tt and ff_hot (signoff sim, extracted core).
- Still open: the bias-start row. The copies of I sit 1.05% below their awake level through
  pre at tt (high range, code 31), dip 5.5% at the fall of pre as they turn from vss into
  the loop diodes, and end 0.99% low at 150 us. vr is within 0.1%.

## Q of one mismatch sample over its limit
- Seen: with the units of plf_dac and plf_iq as kit instances with m, the fixed-seed mismatch
  run drew new values, and at tt one of 30 samples gave Q 0.851 (at most 0.85).
- Cause: Q sat high in its window. The corners spanned 0.639 to 0.845 against 0.6 to 0.85,
  and the mismatch run 0.649 to 0.851.
- Fix: the I_Q units at L12.3 instead of L12.6, which lowers Q by 2.6%. Q now spans 0.620 to
  0.824 over the corners and 0.631 to 0.829 over the mismatch run (signoff sim of tune).

## Operating point at ss_cold and 1.98 V
- Seen: in `make crossings` on commit 5a1f0bb (schematic core) the tune bench at ss_cold and
  1.98 V failed its operating point at the low range's top code after gmin and source
  stepping, and the thd transient ran from a wrong state, iin at 0.30 V and 164.5% THD. The
  noise bench's operating point at the same crossing was solved.
- Cause: no second DC state. At ss, -40 C and 1.98 V every DC method fails from nothing, and
  ngspice's transient op stops with the gigaohm filters' nodes where its ramp left them: vr
  0.19 V below vp, the DAC line 0.22 V above its diode, the input-bias gate 0.11 V high and
  the vc filter's bias 0.11 V off, which carries 13 pA where its sink draws 473 pA. That point
  is no DC solution (Newton started from it fails too), and the core sits 0.25 V away in c1.
  An awake transient of the same deck ends within 2 mV of the DC state in the core, and
  Newton from its end converges at once.
- Fix: tune, thd and noise start from the awake state (benches/awake_fixture.sp and
  awake_control.sp). Each setting first wakes the filter as the sequencer does (count 32),
  takes the end of the record as the nodeset of 37 nodes (every net between the blocks,
  the core's inner nodes and the filters' nodes), and fails with no figure when the core
  still moves or the operating point lies away from the record's end. At the crossing tune
  reads 0.990 to 35.9 kHz over the range ends, Q 0.643 to 0.754 and a phase within 1 degree
  at 10 Hz, and thd 0.342%. At tt, ss_cold and ff_hot every figure is unchanged, and so is
  the Q of the 30 mismatch samples (0.631 to 0.829).
- Then seen: with a 5 us step bound in the awake transient, the low range's 4 kHz code at
  the crossing ended with the b2 follower railed (yb2 at 1.92 V, b2 at 0.2 mV), steady for
  300 us. From that state with a 1 us bound the core leaves it within 100 us, and its nodeset
  gives the normal operating point, so it is the coarse step's. The awake transient keeps a
  1 us bound, and the check stopped the run instead of printing from that state.

## Q rising with code and spread over the corners
- Seen: on the extracted core of commit c7a41e7 Q rose from 0.683 at the low codes to 0.788 at
  the high range's top code at tt, and spanned 0.620 to 0.824 over the CI corners. A block run
  of the core alone, fed by ideal copies with a fixed I_Q/I, rose from 0.711 at 25 nA a
  diode to 0.826 at 1.3 uA.
- Cause, first part: the followers, not the loop devices' density. With every loop and
  product unit twice or four times as wide the rise grew (0.717 to 0.869 and 0.710 to 0.925),
  and at half the width it fell. Halving the followers' compensation or doubling their
  current took the rise down to 0.70 to 0.77. Each follower lags the top code's fc by a few
  degrees, and the lag adds to the loops' phase.
- Cause, second part: the I_Q units were L12.3 against L20 for the copies of I, so I_Q/I was
  1.75 at ff_hot, 1.76 to 1.79 at tt and 1.82 to 1.89 at ss_cold (operating points of the
  whole filter at both ends of both ranges). With L20 units on both sides the ratio moved by
  2% over the three corners.
- Fix: the followers run at 700 nA (seven core bias units in plf_bias) with 4.5 pF, and the
  limiters of the I2 mirror are narrowed to keep their 5 uA. I_Q is built of the copies'
  own unit, 1.75 units for every unit of I, with the fractions as stacks of two or four units
  in series. Over the CI corners (tune, extracted core) Q is now 0.649 to 0.779, and 0.659 to
  0.768 over 30 mismatch samples at tt. The supply at tt rose from 8.53 to 9.29 uA, the
  peaking of b2 fell from 0.83 to 0.79 dB at ff_hot, and DR rose by 0.25 dB.
- Not done: wider loop units, which the plan proposed, raise the rise and add gate load on
  the diode nodes.

## Input-bias filter at 10 pF
- Seen: the filter's series device gives 104 pA rms at ff_hot, its pole near 25 Hz inside
  the band from 10 Hz. With 10 pF instead of 2 pF (pole near 5 Hz) its share fell to 49 pA and
  the output noise to 387 pA (51.25 dB), but the input bias ended 2.1% low at ss_cold in the
  bias-start record, as the input diode's 400 nA alone cannot slew the gate from vdda within
  pre and the error then decays over some 30 ms.
- Attempt: the gate driven during pre by a cascoded diode of four times the input diode's W/L
  on a copy of four times its current (a PMOS copy of the input diode into an NMOS mirror),
  joined by a T-switch whose middle returns to the input node when pre falls, and the bypass
  kept for power-down only. Output noise 364 pA at tt and 381 pA at ff_hot (51.79 and
  51.40 dB), but the bias start failed. An lvt join switch leaked 25 nA from the floating
  assist diode into the input node at ff_hot while awake, 8% of the bias. With a standard-Vt switch
  the assist diode still carried 0.7% more than four copies through its NMOS mirror, and the input
  line itself 1.1% more during pre than awake, so the input bias ended 2.2% high at ff_hot.
  At ss_cold and 1.62 V the mirror and the standard-Vt switch had no headroom (81% low), and
  the awake check of thd and noise stopped both runs there.
- After the first attempt the circuit stayed at 2 pF. The capacitance route needed a precharge accurate to some
  0.3% at every corner, or an end of pre driven by the input diode alone, and the line's
  difference between pre and awake removed in plf_bias.
- Fix, second attempt: the node is driven in the first half of pre only. A copy of the
  input diode at four times its W/L (W10 L5) has its gate on the input node, and a
  transmission gate on preset joins its drain to the node, where a boost of four times the
  line (four copies of the cascode bias diode into an NMOS mirror) pulls 1.6 uA. The node
  then slews on 2 uA and holds near the diode's own density. In the second half the input
  diode alone settles the boost's error, and the assist diode never touches the filtered gate.
  With five 2 pF units the input bias ends pre 0.20% low at ss_cold and 0.04% low at tt, and
  holds within 0.6% after it (bias-start bench, both settings).
- Then seen: the boost is PTAT and the line flat, so the node ends the first half 21 mV high
  at ss_cold and 13 mV low at ff_hot. The second half takes that to 0.13 and 0.09 mV, so the
  assist diode needs no trim.

## Input-bias filter open at ff_hot
- Seen: the noise listing at ff_hot gave the filter's series device 104 pA rms, against 56
  at tt and 27 at ss_cold. The operating point put it at 0.70 GOhm at ff_hot, 3.4 at tt and
  8.6 at ss_cold, so with 2.9 pF its pole sat near 78 Hz at ff_hot, not 25 Hz.
- Cause: the lvt replica diode passed the sink's 2.2 nA at 18 mV of V_SG at ff_hot, with
  its gate nearly at its source, and no longer set the series device. The W0.42 series device was
  also some three times stronger per W/L than the W16.8 replica at tt.
- Fix: series device and replica are standard Vt and of one width, W0.5 L16 against forty
  units of W0.5 L2, which gives 3.4, 5.5 and 8.5 GOhm at ff_hot, tt and ss_cold, no more than
  the 2 pF filter had at ss_cold. With 10 pF the device gives 18.5 pA at ff_hot and the
  reference diode 28.9 pA against 70.9 (its flicker came in below the old pole).
- Then seen: ngspice stops on the kit's standard-Vt W0.42 L20 PMOS at ss (Pclm negative)
  unless its model check is off, as in signoff's runs. W0.5 and W0.42 L16 pass.

## Input bias dipping at the fall of pre
- Seen: the bias-start bench read the input bias 1.1 to 1.7% low for about 2 us after the
  fall of pre at every CI corner and crossing, so the line settled at 35 us against 33.
- Cause: ref dips some 28 mV at the fall of pre (tt) as the DAC line boost's switch opens (with
  the switch held off the dip is 0.3 mV). The input-bias mirror's cascode bias is a copy of
  ref, so its gate rose and took the mirror drains with it, and at ss_cold the output
  mirror had only 0.24 V across it against 0.13 V of saturation voltage.
- Fix: the cascode bias diode is L20 instead of L12, which leaves 0.31 to 0.48 V across the
  mirrors over the corners, and the sink chain of the filter's replica is four L20 devices
  so that it stays a quarter of that diode. The dip is 0.2 to 0.6% at the CI corners and
  crossings, and the input bias settles by 22 us at tt and 28 us at ss_cold.
- Open: the dip of ref itself, in plf_bias, reaches every line copied from it.


## Floating nodes in power-down at -40 C
- Seen: the powerdown bench read 232 nA at ss_cold's own -40 C and 3.77 uA at ff, -40 C,
  1.98 V, against 1.4 to 5.7 nA at 85 C. In power-down i_r sat at 0.57 V, r at 0.33 V and
  b1 at 6 mV.
- Cause: with the copies and the followers off, i_r, r, b1 and b2 had no driver. At 85 C
  leakage pulls them down, at -40 C it does not, and Xc1 conducted from the output mirror's
  sleep switch through b1 and the b1 follower into the yb1 shunt switch.
- Fix: i_r, i_a and i_b are tied to vss in plf_dac, b1 and b2 in plf_core, and yr sits at
  vdda in power-down, so r's own shunt ties r. 0.22 nA at ss_cold's -40 C and 0.31 nA at
  ff, -40 C, 1.98 V (schematic operating points), 5.7 nA at ff_hot.

## Loop diodes read against the awake operating point
- Seen: with the diodes on their copies through pre, V_GS of the a and b diodes stood 6.5%
  above its awake value at the end of pre at ss_cold, low range, code 0, though each diode
  carried its copy within 0.03%, and reached the awake value only with the wake-up.
- Cause: the diodes' bulks are at vss. At fixed current V_GS moves with m - 1 of the source,
  and b1 and b2 follow C1 and C2, which pre holds at vpre, about 100 mV above their awake
  level at that code. No bias start can reach that value before the capacitors settle.
- Fix: the bias-start bench holds the diodes to an operating point of the second half of
  pre (pd low, pre high, preset low), up to the fall of pre. The copies, I_Q, the input bias
  and vr are held to the awake operating point over the whole record, which catches any
  step at the fall of pre.

## Copies dipped at the fall of pre with their drains held
- Seen: with every copy on its loop diode through pre, the copies still dipped 3 to 8% for
  some 10 us at the fall of pre, and sat 1.0 to 1.3% below their awake level through pre at
  tt and ff_hot.
- Cause: the DAC line boost's switch in plf_bias. As it opened, the sixteen sink units'
  drains fell from 0.8 V to vss and their gate-drain capacitance pulled ref down by some
  27 mV, which iref took about 10 us to restore, and every copy follows ref. The tops of the
  copies take their gates from the unfiltered diode, which followed. The low level came from
  the filter's replica, whose 5 nA the diode shares with the boost units during pre, so the
  diode ran 0.8% below its awake density.
- Attempt: ending the boost with preset, with the same drain switch. The kick then came
  halfway through pre, while the line was still joined to the diode, and the copies fell
  25% and were still 2.4% low when pre fell.
- Fix: the boost ends with preset, and its sink units are switched by their gates, which
  join ref through a minimum switch while preset is high and are grounded after. The
  second half of pre runs at the awake density. The copies are within 0.07% of their awake
  level from pre's end on (tt, high range, code 31).

## Loops running from C1 and C2 at vdda
- Seen: with the diodes on their copies from the fall of pd, at ss_cold r rose to 0.95 V for
  10 us and held i_r at vdda, the I2 mirror held C2 near 1.5 V for 15 us against the NMOS
  precharge switch, and at the low range's code 0 C1, C2 and vpre were dragged down to
  0.15 V, from where vpre's 2 uA took until pre's end to bring them back.
- Cause: while C1 and C2 come down from vdda, b2 stands above r, and Xm1 takes
  (I_in / 4) exp((b2 - r) / m V_T), tens of uA, from C2 into r, and Xm3 as much from C1.
  The followers' shunts start from vss and came up only some 10 us into pre at ss_cold,
  while the input bias and the diodes' presets pulled b1 and b2 up to 0.8 V. A W2 NMOS
  with its source at vpre passed only some 2 uA at ss_cold.
- Attempts: transmission gates for the precharge, then also yr at vdda in power-down, then
  a vpre source of 16 uA. Each was better, and C1, C2 and vpre still collapsed at the low
  range's code 0. A follower boost through i_core made i_core settle some 10 us after the
  boost, through the limiters' 1,300 um2 of gate.
- Fix, as the plan's fallback has it: Xm1 and Xm3 drain into vdda and the I2 mirror's output
  into vss while pre is high, so the precharge alone sets C1 and C2. vpre could not take
  those currents, so the steered drains go to the rails. The precharge switches are
  transmission gates of W8, yr sits at vdda in power-down, and each follower has a source
  some eight times stronger while preset is high. C1 and C2 reach vpre within 10 us of the
  fall of pd at ss_cold at both ends of the ranges.

## Preset of eight times at the top code
- Seen: with a preset group beside every group of the copies, each diode at the high range's
  top code took some 9 uA during preset at ss_cold, and the copies lost their compliance
  with i_r at vdda.
- Cause: the diodes' currents flow into r, b1 and b2, whose shunts sink some 4 uA, and at
  that code the diodes charge on their own copies within 2 us anyway.
- Fix: preset groups beside the base group and the three low bits only. The preset is eight
  times the copy at code 0 and some 2.4 times at code 31, where the diodes charge on their
  own copies within 2 us.
- Cause: not found yet. The earlier note on the gigaohm node of vr is the first suspect.
- Attempt: the same tune deck with the KLU and with the Sparse solver failed the same way.
- Open, listed in signoff/pending.

## Sequencer raced at ff, -40 C, 1.98 V
- Seen: a function run at ff, -40 C and 1.98 V took 13.5 minutes, with pre toggling from 80 to
  215 us. The sequencer alone there (Yosys netlist, the function bench's clock, count 32)
  raised pre a cycle early and never lowered it. With preset added, the same deck ran pre
  for 32 cycles on the kit's .lib models and let pd fall 46 cycles late on the combined
  models, which signoff uses.
- Cause: the clock's inner points covered 0.5 to 1 of vdd on the rise and 0.4 to 0 on the
  fall. The 2.5 ns and 3 ns before them had none, and ngspice's step grows to about 1 ns
  there. At this corner the clock buffer's output crosses mid-supply 2.57 ns into the rise,
  so its first stage switches before the first point, inside such a step.
- Fix: a point every tenth of vdd over the whole edge, 0.5 ns apart, so no step inside an
  edge exceeds 0.27 ns. Spacings of 0.25 and 1 ns also counted right there and cost the same
  or more, as larger steps take more Newton iterations. The function and wake benches now
  count pre and preset in clock cycles and fail with no figure on a miscount, and the
  sequencer bench runs counts 0, 1, 32 and 255 at every corner.

## Plain clock edges slow at the cold fast corner
- Seen: with the sequencer counting right, the function bench at ff, -40 C, 1.98 V still
  passed its 12 minutes.
- Cause: after the sequencer's 49 active cycles the clock ran on with plain 5 ns edges, and
  at this corner the clock buffer and the flip-flops take many Newton iterations at each of
  them. The first 100 us, with 51 plain cycles, took 241 s of analysis, while the filter
  alone is cheap.
- Fix: the long benches hold the clock low after the active cycles. The sequencer then holds
  ready with every flip-flop at D equal to Q, and its outputs are static. The whole 300 us
  record took 110 s of analysis, and the function bench at that corner 159 s under signoff,
  -0.365 dB. At tt it reads -0.31548 dB as before, in 119 s against 292 s.

## Output current before ready
- Seen: at the fall of pd iout read -3.0 uA for about 1 ns and then +1.5 uA, falling to 100 nA
  within 1 us and to 3 nA by the end of pre (function bench, ff_hot). From the fall of pd to
  ready the ADC took 298, 436 and 632 fC at tt, ss_cold and ff_hot, where the model and the
  datasheet give zero.
- Cause: at the rise of pre the preset capacitors pull the mirror's gate most of the way from
  vdda to its working level, but through pre the core sinks next to nothing from it. The
  mirror's diode carries that charge off as a decaying current, and the output copied it,
  since the output was grounded on pd alone. The spike is the grounding switch's channel
  charge and the preset shares' edges.
- Fix: a second grounding switch on pre in plf_outmirror, so iout is held until ready. The
  charge before ready is now 0.38 fC at all three corners: a spike of about 1 ns, up to
  1.8 uA at tt and 2.3 uA at ff_hot, whose two signs cancel. At ready the opening switch
  passes -0.6 to -0.8 fC in under 1 ns, up to -3.9 uA at ff_hot. gain_db and wake_high's
  settle_us are unchanged within 0.01%.

## Awake fixture without the start fixture's new parameter
- Seen: in the clean-clone CI run of commit 86042fb tune, thd, noise and the model bench
  stopped in ngspice with "Undefined parameter [held]", so every row that they feed gave no
  figure and the DAC fault could not be told from the good circuit.
- Cause: benches/awake_fixture.sp takes its pins from benches/start_fixture.sp, which had
  gained the parameter held for the bias start's reference point in a branch of its own.
- Fix: the awake fixture sets held to 0. The DAC fault's patch follows the copies' drains,
  which now run to the loop diodes directly.

## Core from both extreme states at ss_cold, low range code 0
- Seen: in the same run core_states read 1.05% at ss_cold (at most 1), from C1 high at the
  low range's code 0, at the end of a 6 ms record.
- Cause: from C1 at vdda and C2 at vss the products pull C1 to near vss at once, and C1 then
  comes back up on I_Q alone, some 8 nA, for about 4.5 ms before the loops take over. The
  record ended while I_C1 was still ringing in. Both starts end at the same state (the two
  runs differ by 0.002% after 10 ms), so no second equilibrium shows.
- Fix: the low range's code 0 runs 10 ms. The row reads 0.42% at ss_cold (`signoff sim`,
  extracted core), the high range's 16 kHz code being now the worse setting.

## preset left without an output buffer
- Seen: in build/plf_seq.sp the port preset was the flip-flop's own output net, which also
  feeds the counter's next-state logic and the inverter for preset_n, the unbuffered port.
- Cause: rtl/synth.tcl placed a buf_2 on the five older outputs only, by name.
- Fix: preset and preset_n are in its list, so the filter's switch gates and their wire load
  a buf_2 as on pd, pre and ready. The sequencer bench runs with 0.2 pF on every output.

## Planted DAC faults without a figure
- Seen: in the clean-clone CI run of commit 72794f0 every row was met, but neither planted
  DAC fault was caught. With the fault the awake transient of tune at the low range's code 0
  still moved by 2 to 5 mV over its last fifth, so the deck stopped with no figure, and
  signoff counts a missing figure as no change from pass to fail.
- Cause: each fault puts the filter far from its designed Q (Q near 4 with sixteen units of
  I at code 0), and such a filter rings for longer than the 1 ms record.
- Fix: a record that has not settled is run once more at four times its length before the
  deck stops. The DAC fault then reads 21.4 kHz at the high range's code 0 and the low-range
  fault 5.68 kHz at the low range's top code (`signoff sim` on patched copies, tt and
  ss_cold). The good circuit settles on the first record at every setting, so its figures
  and run time are as before.

## Sequencer bench past its time cap on a slower host
- Seen: in the clean-clone CI run of commit b9b7abb, which changed documents alone, the
  sequencer bench passed its 12-minute cap at tt, ss_cold and ff_hot. The supply bench took
  11.2 of its 12 minutes at tt.
- Cause: the host is slower. The tt deck took 14.5 minutes alone on a core (`ngspice -b` on
  the run's netlist), against 7 to 11 minutes in CI before. Three quarters of its 39580 time
  points lie inside the clock's edges, where the edge points hold the step, and the cells'
  devices take some 5 ms an iteration.
- First fix, withdrawn: the caps raised to 45 and 30 minutes, with a count of time points in
  the decks. That loosened a bound.
- Tried on the first 57 us: KLU off and Gear integration ran slower, looser abstol and
  chgtol a tenth faster (not taken, as they loosen the solution). Device bypass cut the run
  time by a quarter and moved the output edges by under 2 ps (pd by 58 ps), so the sequencer
  decks take it.
- Fix: the top count 255 runs in a deck of its own (sequencer_top, row sequencer_top_cycles)
  beside counts 0, 1 and 32. Counts 0, 1 and 32 take 2.5 to 5.7 minutes. The top count took
  11.4 minutes at tt and 12.0 at ff_hot and passed its cap at ss_cold and at ff, -40 C,
  1.98 V with five `signoff sim` runs at once, and 10.5 to 11.5 minutes in the clean-clone
  CI run of commit de44366, every count right. Its margin to the cap stays thin on this host.
- Then seen: in that CI run the supply bench passed its 12 minutes at tt. Bypass cut its run
  by 30% but moved its figure by 0.25% (9.3276 to 9.3041 uA at tt), which was not looked
  into, so it is not taken there.
- Tried: the supply record with the inner edge points only while the sequencer acts, then
  plain 5 ns edges repeated to its end. It ran in 5.6 minutes but read 9.223 uA over the
  same window against 9.328 uA, as a step across a plain edge misses part of the clock
  buffers' through current, and its last point fell short of 150 us. Not taken.
- Then seen: the supply bench gave no figure within 12 minutes at tt in the clean-clone CI
  runs of commits de44366 and 5d3e1f1, with the two sequencer decks running beside it.
- Fix: the supply record ends at 80 us and takes its mean from 60 to 80 us, 20 us after
  ready. In the 150 us record at tt every 5 us mean from 60 us on lay within 0.1% of the mean
  from 100 to 150 us (9.3276 uA). The 80 us record reads 9.3290 uA and took 5.6 minutes
  (`signoff sim` at tt with three runs on the host), where the 150 us record took 8.8
  minutes with two.


## Top count near its time cap
- Seen: the top count's deck took 666, 702 and 679 s of its 720 at tt, ss_cold and ff_hot in
  the clean-clone CI run of commit 5d3e1f1, and 687 s at ss_cold with `signoff sim` and two
  to four other runs on the host.
- Cause: each inner point of the clock is a breakpoint, after which ngspice restarts with a
  tenth of the gap to the next point, so every 0.5 ns of edge takes four or five steps. 97
  of the 125 time points of a cycle lie in the edges.
- Tried on the first 40 us of the top count, with its Newton iterations:

| falling edge | ss_cold | ff_hot | ff, -40 C, 1.98 V |
|---|---|---|---|
| a point every tenth of vdd (before) | 19844 | 18079 | 26735 |
| every fifth of vdd, 1 ns apart | 17135 | 16343 | 30729 |
| one point at half vdd | 14696 | 13712 | 30925 |
| no inner point | 14007 | 12593 | 40262 |

- One point at half vdd: counts right at the CI corners and four crossings, but at ff, 85 C,
  1.62 V pre fell at the clock's fall half a cycle after each rise from the first wake-up on,
  as the flip-flops launched on the fall in simulation. Not taken.
- Points every fifth of vdd on both edges: pre never fell in the top count's record at
  ss_cold. Plain edges with trtol 1: preset never fell at ss_cold. Plain edges with trtol 0.1
  counted right at ss_cold but took 5.2 minutes against 2.9 for counts 0, 1 and 32. Not
  taken.
- Fix: the sequencer decks' fall carries a point every fifth of vdd (benches/sequencer_clock.sp)
  and the rise keeps every tenth. Counts 0, 1 and 32 counted right at the three CI corners and
  the five crossings. The top count counted right at tt, ss_cold and ff_hot in 552, 582 and
  604 s, with 16 to 19% fewer time points. The clocked output edges moved by 0.2 ps at
  ss_cold and ff_hot, 2.1 ps at ff, 85 C, 1.62 V and up to 69 ps at ff, -40 C, 1.98 V. There
  the power-down at wake's fall came up to 1.7 ns earlier, as wake's own 5 ns edge has no
  inner points and the step history before it changed.
- Then seen: the clean-clone CI run of commit 26e08ad met every row, the top count in 518 to
  554 s. The next, of commit 50a217b (one line of the supply deck's control changed), gave
  the top count no figure within 12 minutes at tt, ss_cold and ff_hot, although the three ran
  alone on the host for their last 9 minutes. In that run counts 0, 1 and 32 took 22 to 37%
  longer than in the one before and the supply bench 18% longer, so the host ran slower.
- Open: the top count keeps some 25% margin to its 12 minutes on this host at its usual
  speed and none when the host slows by a third. At ff, -40 C, 1.98 V the coarser fall costs
  more Newton iterations, and the top count there passed its 12 minutes before this change
  too (not run since).
