# pellogfilter datasheet

pellogfilter is a tunable second-order log-domain low-pass filter for SKY130. It sits between
the current-output front end of a duty-cycled vibration sensor and the ADC's input mirror. It
takes a current, filters it and delivers a current. It draws 9.33 uA at tt and the top code
and reaches 52.1 dB of dynamic range at tt (run A under Results). It holds fc from -40 to 85 C
without trim and wakes from power-down under its own sequencer.

## Design

We built the filter by state-space dynamic translinear synthesis, after "A New Current-Mode
Synthesis Method for Dynamic Translinear Filters and its Applications in Hearing Instruments"
(Masmoudi et al., sections 2 and 3). Each capacitor current is a product of currents formed by
the up-down translinear loops (15a) to (15c) of that paper, built from subthreshold nfet_01v8
with grounded bulks.

- The two integrating capacitors C1 and C2 are 30 pF of cap_mim_m3_1 each. I_C1 is the output.
- fc = I/(2 pi C m V_T) and Q = I/I_Q, where m (1.17 to 1.32) is the source slope factor of
  the bulk-grounded nfet_01v8.
- I comes from a 5-bit current DAC, I = I_LSB (3 + code), with a range bit that scales it by
  about four. I_Q is 1.75 I, built of the same units as the copies of I, so Q sits near 0.70
  and moves little with the code, the range and the corner.
- I is derived from the PTAT reference and V_T is PTAT too, so fc holds over temperature to the
  extent that m does.
- Three NMOS flipped voltage followers buffer C1, C2 and the reference node. This deviates from
  the specification, which names PMOS source followers (see "Buffer deviation" below).
- The input current is summed with a flat 400 nA bias at the input diode's gate. A cascoded
  1:1 PMOS mirror delivers I_C1 to iout, the bias plus the filtered signal.
- plf_seq, a synthesised sequencer of sky130_fd_sc_hd cells, holds the filter in power-down
  while wake is low and precharges the capacitors for a pin-set count of clock cycles on wake.

## Block diagram

```
 iref (PTAT)                   clk  rst_n  wake  count[7:0]
    |                           |     |     |      |
+---v------+               +----v-----v-----v------v----+
| plf_bias |-- i_vc -->    |          plf_seq           |--> ready
+-+--+--+--+  plf_vc --vr  +-------+-------------+------+
  |  |  |            |     pd, pd_n, pre, pre_n, preset, preset_n  (to the analog blocks)
  |  |  +-- i_inb --------> plf_inbias --400 nA--+
  |  |               |                            |   iin (front end)
  |  +-- i_core --+  |                            v
+-v-------+       +--v----------------------------------------------+
| plf_dac |--I--->| plf_core: loops (15a) to (15c), C1 and C2 of 30 pF, |
+----+----+  x3   | three flipped followers (b1, b2, r), I2 mirror,     |
     |            | park and precharge switches                         |
  +--v-----+      +------------------------------+----------------------+
  | plf_iq |--I_Q into C1                        | I_C1
  +--------+                             +-------v-------+
                                         | plf_outmirror |--> iout (ADC input mirror)
                                         +---------------+
```

plf_core is drawn in Magic (393 x 408 um, 0.160 mm2). Every other block is a schematic.

## Pins

| pin | direction | description |
|---|---|---|
| vdda | supply | filter supply, 1.62 to 1.98 V |
| vccd | supply | sequencer supply, same rail as vdda, its own pin so that the power-down current excludes the sequencer |
| vss | ground | ground of both |
| iref | input | PTAT reference current from the source under Operating conditions |
| iin | input | filter input at the input diode's gate, where the front end's signal is summed with the 400 nA bias |
| iout | output | filtered current sourced into the ADC's NMOS input mirror, its DC the 400 nA bias less the share that the front end's 10 MOhm takes (337.7 nA at tt) |
| code0 to code4 | input | fc code, 1.8 V CMOS, code0 is the least significant bit |
| range | input | 1 selects the high range, 1.8 V CMOS |
| clk | input | 1 MHz system clock, may stop while wake is low |
| rst_n | input | asynchronous reset to power-down, active low |
| wake | input | 1 requests the filter on, a fall powers it down without a clock edge |
| count0 to count7 | input | precharge length in clock cycles, sampled at the rise of wake |
| ready | output | 1 once the precharge has ended |

## Operating conditions

| item | condition |
|---|---|
| supply, vdda and vccd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss and ff, with resistors and capacitors at their corners |
| reference | 100 nA PTAT at 27 C in parallel with 100 MOhm to vss, so the pin receives 100 nA less its own voltage over 100 MOhm |
| clock | 1 MHz while awake |
| input source | 10 MOhm in parallel with 1 pF |
| input signal | 200 nA peak on the 400 nA input bias |
| load | the ADC's NMOS input mirror, a diode of W4 L2 |
| precharge | count of 32, and 64 in the low range's wake-up bench |

fc and the supply current scale with the current that enters iref, and the fixed codes hold
for this source. With 100 nA entering the pin, the supply current at tt and the top code
misses the specification's 10 uA.

## Operation

The code and range set fc. The fixed codes below are chosen once from a sweep at tt and used
unchanged at every corner, with no trim.

| setting | range | code | fc at tt, run A (kHz) |
|---|---|---|---|
| 16 kHz | high | 9 | 16.37 |
| 4 kHz | low | 8 | 3.92 |

While wake is low, pd is high and the filter draws a few nA, every node of the signal path
driven to a rail. A rise of wake is synchronised in two flip-flops. The sequencer then lowers
pd, raises pre and preset and loads count into a down-counter. During pre a metered kick
starts the reference line, the bias lines start, C1 and C2 are precharged from vpre, a copy
of vp, and a second copy charges vr to vp's level. The loop diodes carry their copies
through pre while the devices that write into C1 and C2 are steered into the rails. Over
the first half of pre (preset) each loop diode takes a preset copy of its low units, the
followers run at some eight times their bias, the DAC line is boosted and an assist diode
drives the input-bias filter, so that in the second half every line settles on its own
current. At zero the sequencer lowers pre and raises ready, and the filter settles to its
output level. A fall
of wake clears every flip-flop at once, so the filter powers down with the clock stopped.

iout is grounded from power-down until ready, so an ADC that samples earlier reads no
current. The ADC waits for ready all the same: at the fall of pd the grounding switches' edges
pass a spike of about 1 ns, up to 2.3 uA at ff_hot, whose charge cancels to 0.4 fC, and at
ready the opening switch passes -0.6 to -0.8 fC in under 1 ns (function bench, tt, ss_cold and
ff_hot).

## Results

The table holds every row of the specification at every corner, and the runs are listed
under it. A blank cell is a corner that the row does not run. Every row is met.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| low range, lowest code (kHz) | at most 2 | 1.140 | 0.914 | 1.491 | A, extracted core |
| low range, top code (kHz) | at least 8 | 11.23 | 9.15 | 13.88 | A, extracted core |
| high range, lowest code (kHz) | at most 8 | 4.58 | 3.70 | 5.55 | A, extracted core |
| high range, top code (kHz) | at least 32 | 41.10 | 33.92 | 47.96 | A, extracted core |
| Q over the range ends and the 16 kHz code | 0.6 to 0.85 | 0.678 to 0.746 | 0.649 to 0.709 | 0.700 to 0.779 | A, extracted core |
| THD, 1 kHz, 200 nA peak (%) | at most 1 (stretch 0.5) | 0.365 | 0.420 | 0.293 | A, extracted core |
| dynamic range (dB) | at least 50 (stretch 54) | 52.08 | 52.23 | 51.67 | A, extracted core |
| power-down current at 85 C (nA) | at most 100 | 2.63 | 1.84 | 5.82 | A, extracted core |
| power-down current at the corner's own temperature (nA) | at most 100 | 0.32 | 0.23 | 5.82 | A, extracted core |
| input bias against 400 nA (%) | at most 5 | 1.56 | 4.26 | 3.40 | A, extracted core |
| buffer loading factor, C1 | at most 1.1 | 1.0003 | 1.0007 | 1.0001 | A, extracted core |
| buffer loading factor, C2 | at most 1.1 | 1.0021 | 1.0042 | 1.0013 | A, extracted core |
| follower peaking, b1 (dB) | -1 to 1 | -0.07 | -0.08 | -0.07 | A, extracted core |
| follower peaking, b2 (dB) | -1 to 1 | 0.79 | 0.78 | 0.78 | A, extracted core |
| follower peaking, r (dB) | -1 to 1 | 0.58 | 0.46 | 0.70 | A, extracted core |
| core from both extreme capacitor states (%) | at most 1 | 0.57 | 0.42 | 0.21 | A, extracted core |
| bias start (us) | at most 33 | 21.9 | 27.8 | 23.7 | A, extracted core |
| sequencer alone, worst cycle count error | 0 | 0 | 0 | 0 | A, extracted core |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.30 | -0.34 | -0.36 | A, extracted core |
| wake-up, high range, code 9 (us) | at most 100 | 69.2 | 79.9 | 62.7 | A, extracted core |
| wake-up, low range, code 8 (us) | at most 400 | 281.9 | 247.9 | 243.4 | A, extracted core |
| supply current, top code (uA) | at most 10 | 9.33 |  |  | A, extracted core |
| model against transistors, worst fc error of six settings (%) | at most 5 | 0.29 | 0.25 | 0.31 | A, model against extracted core |
| logic bench failures | 0 | 0 |  |  | A, RTL with the model |
| flow, setup slack, worse of slow and fast (ns) | at least 0 | 17.84 |  |  | A, routed sequencer |
| flow, hold slack, worse of slow and fast (ns) | at least 0 | 0.112 |  |  | A, routed sequencer |
| flow, routing DRC and antenna violations | 0 | 0 |  |  | A, routed sequencer |
| Q, 30 mismatch samples at tt | 0.6 to 0.85 | 0.630 to 0.770 | | | A, extracted core |

| run | what ran | commit | netlist |
|---|---|---|---|
| A | `.ci/run` on a clean clone, every configuration in signoff/, 2026-12-24, on 8 cores | 130a095 | plf_core extracted from build/gds/plf_core.gds, every other block schematic with estimated wire loads, the sequencer as the kit's standard cells |
| B | `make datasheet`, tune, sweep, noise and wake_high at tt for the plots below, 2026-12-24 | circuit of 628d10f | as run A |
| C | `make drift`, tt and 1.8 V from -40 to 85 C, 2026-12-24 | circuit of 628d10f | every block schematic, plf_core included |
| D | `make crossings`, five crossings, 2026-12-24 | circuit of 628d10f | every block schematic, plf_core included |
| E | `make deviation`, ss_cold and 1.62 V | a8b400f | schematic |

Noise is estimated from .noise, since ngspice has no periodic noise analysis. The model row
compares the real-number model with the transistors at the same corner. Run A ended SIGNOFF
PASS for pellogfilter and for plf_core, with the margin aims and crossings on the pending
list. Runs B to D ran on the cells of commit 628d10f, which
later commits leave unchanged. Run B gives the same figures as run A at tt.

## Typical characteristics

The plots come from run B at tt (1.8 V, 27 C) on the extracted core. Each one's title names
its bench.

![fc against code](fc_code.png)

fc against code in both ranges (run B, sweep bench, tt, extracted core). The low range runs
from 1.140 kHz at code 0 to 11.23 kHz at code 31 and the high range from 4.58 to 41.10 kHz.
The dashed segments are the specification's limits at the range ends. The circles are the
fixed codes, 9 in the high range at 16.43 kHz and 8 in the low range at 3.92 kHz.

![Response at the fixed codes](response.png)

Response from iin to iout at the two fixed codes (run B, tune bench, tt, extracted core).
Code 9 of the high range gives fc 16.43 kHz and Q 0.694, and code 8 of the low range 3.92 kHz
and 0.683. The gain at 10 Hz is -0.13 dB and -0.63 dB. Above 100 kHz the response no longer
falls. It stays near -20 dB at the high code and near -33 dB at the low code, and the phase
passes -400 degrees at 400 kHz.

![Wake-up](wake.png)

Wake-up from power-down in the high range at code 9 (run B, wake_high bench, tt, extracted
core). The settled level is the operating point of the awake filter at the same code, solved
in its own run. Wake rises at 5 us. iout is grounded until ready, near 40 us, then rises and
is within 2% of its settled level of 340.1 nA from 69.2 us after wake, and the record ends
0.05% below it. Spikes of about 1 ns at the fall of pd (7.25 us, 1.8 uA), at the fall of
preset (23 us) and at ready (-2.8 uA) carry under 1 fC each and are clipped in the upper
panel.

![Output noise](noise.png)

Output noise density at code 9 of the high range, estimated from .noise (run B, noise bench,
tt, extracted core). The output noise is 352 pA rms from 10 Hz to 2 fc (fc 16.43 kHz), which
gives 52.08 dB of dynamic range for the 141 nA rms signal. The density is near 2 pA/sqrt(Hz)
across the band and rises to 12 pA/sqrt(Hz) at 10 Hz from flicker noise.

## Bias start and power-down

The loop diodes carry their copies through pre, and the devices that write into C1 and C2
(Xm1, Xm3 and the I2 mirror's output) are steered into the rails while pre is high, so the
loops run while the precharge alone sets the capacitors. Over the first half of pre
(preset) each diode takes a preset copy of its selected low units, the three followers run
at some eight times their bias, and the DAC line's boost runs. In the second half every
line settles at its awake density. In power-down i_r, i_a, i_b, b1 and b2 are tied to vss
and r is held by its own shunt, so no node of the signal path floats at -40 C.

The bias-start bench wakes the filter at both ends of both ranges. The copies of I, I_Q,
the input bias and vr are held to the awake operating point over the whole record, so a
step at the fall of pre would show. The loop diodes are held to the operating point of
pre's second half up to the fall of pre, since their bulks are at vss and their V_GS
carries m - 1 of the capacitors' offset from the awake state (Design failures, "Loop diodes
read against the awake operating point").

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| bias start, worst setting (us) | 21.9 | 27.8 | 23.7 | at most 33 |
| low range code 0, lines and diodes (us) | 21.9, 21.3 | 27.7, 22.0 | 23.7, 22.1 | |
| low range code 31, lines and diodes (us) | 21.9, 17.0 | 27.7, 16.9 | 23.7, 17.0 | |
| high range code 0, lines and diodes (us) | 21.9, 17.2 | 27.8, 17.1 | 23.7, 17.3 | |
| high range code 31, lines and diodes (us) | 21.9, 16.5 | 27.7, 16.5 | 23.7, 16.9 | |
| power-down at 85 C (nA) | 2.63 | 1.84 | 5.82 | at most 100 |
| power-down at the corner's own temperature (nA) | 0.32 | 0.23 | 5.82 | at most 100 |

These come from the clean-clone CI run of commit 130a095 (the README's results), extracted
core and the other blocks schematic. The lines are the copies of I, I_Q, the input bias and
vr, and at every setting the input bias, whose 10 pF filter settles last, sets their time.
Before these changes the powerdown bench read 232 nA at ss_cold's own -40 C and 3.77 uA at
ff, -40 C, 1.98 V.

- The noise bench lists every device's share over 10 Hz to 2 fc with its flicker and white
  (shot and thermal) parts, parallel units as one. At ff_hot with the schematic core
  (`signoff sim signoff/pellogfilter.toml noise --corner ff_hot --schematic`) 407 pA rms
  splits into 175 pA of flicker and 368 pA of white noise. The devices that the plan names
  give 296 pA, and the other 280 pA come mostly from Xc1 (110), Xm3 (105), Xdin (87), Xdr
  (85), iref's diode in plf_bias (74, flicker), the b1 follower (70), Xdb (67), Xda (63),
  the output mirror (74), the DAC copies (58), the reference follower's source (55) and I_Q
  (50), each but iref's diode mostly white.
- The PMOS follower's block run is under "Buffer deviation" in the design review notes.

## Drawn core

![plf_core layout](plf_core_layout.png)

layout/plf_core.tcl draws plf_core in Magic from the kit's device generators, and `make`
writes build/gds/plf_core.gds from it. A table gives every device with its nets and size on
one line, and a list of rows and well groups gives the placement, so a change of nets or
size is a one-line edit.

- Routing runs on one met2 spine a net at the left. Each row has a channel of met3 tracks
  above it for the gates and one below for drains, sources and bulks, reached by a met2
  stub from every terminal (met4 from the capacitors).
- The loop pairs are common-centroid with a dummy at each end of their group. The diode
  units of I alternate with the product units and mirror about the group's middle (ABAB
  BABA). Xm1 sits between the two halves of Xdin, under the loop of I_C1.
- The diodes of 4 I are drawn in fingers of the product unit's width, Xda and Xdb in four
  of W16 L2, Xdr in two of W16 L4, and Xm1 in two of W17.2 L4.
- The two limiters of the I2 mirror, W57.2 L8 each, are drawn in four fingers of W14.3 side
  by side in one orientation, beside Xp2d and Xp2o in the n-well group.
- C1 and C2 alternate unit by unit on an 8 by 4 grid inside a ring of 28 dummy units whose
  plates are shorted. Their bottom plates share one met3 sheet. Met5 strips join the top plates.
- The three 4.5 pF follower plates stand in a row of their own under the array. A plate's met3
  bottom cannot cross a row's met3 tracks, so none sits over the devices.
- Each follower pair sits in its own deep n-well, its n-well ring on vdda and its p-well tap
  ring on the follower's source. A substrate tie ring on vss surrounds the core.

| item | figure |
|---|---|
| area | 401 x 414 um, 0.166 mm2 |
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic and netgen | match uniquely, 68 devices and 32 nets once netgen joins parallel units, 16 ports |
| core Q at code 9, 30 mismatch samples, tt | 0.654 to 0.700 (0.6 to 0.85) |

These come from the clean-clone CI run of commit 130a095 (SIGNOFF PASS for plf_core), which
also caught the planted layout fault by LVS. The area is the GDS's bounding box. The wiring
capacitance was last split on the layout of commit ff1c2b6 (3962 fF, of it 0.75 pF from C1
and from C2 to vss and 24 fF between them) and was not split again on this layout, which
adds the steering, boost, power-down and precharge switches, moves the follower pairs into
the row of the loops and shrinks their plates and the limiters.

## Sequencer flow

`make flow` takes plf_seq from rtl/plf_seq.sv through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts at $FLOW_HOME, platform sky130hd) to a routed 6_final.odb in
build/flow, and prints the three figures of the flow bench. flow/config.mk holds the flow's
settings and flow/plf_seq.sdc the constraints.

- The clock is 1 MHz on clk, with 1 ns of setup and 0.1 ns of hold uncertainty.
- The flow repairs two corners (CORNERS = slow fast), ss_n40C_1v60 and ff_n40C_1v95 from
  the kit's Liberty, with a HOLD_SLACK_MARGIN and a SETUP_SLACK_MARGIN of 0.1 ns. Synthesis
  uses the platform's typical view.
- The SDC derates cells and nets by 5%, early and late.
- count is an input of the same clock, 0 to 200 ns after the edge. The outputs drive 0.2 pF
  and must settle within 800 ns of the edge. Every input has the benches' 5 ns edge.
- wake and rst_n are asynchronous. They reach only the flip-flops' clear pins, bounded at
  20 ns with no hold check, and the release of wake is taken by the synchroniser.
- flow/timing.tcl times 6_final.odb with the flow's extracted SPEF, one corner a session,
  and measure/flow.tcl takes the worse corner of each slack. Violations are the detailed
  router's DRC count plus the nets in its last antenna check.
- A failed step, a time-out (8 minutes for the flow, 1 for each corner) or a missing or
  garbled report fails the target with no figure printed.

| figure | slow | fast | row | status |
|---|---|---|---|---|
| setup slack (ns) | 18.10 | 19.94 | at least 0 | met |
| hold slack (ns) | 0.579 | 0.106 | at least 0 | met |
| routing DRC and antenna violations | 0 | | at most 0 | met |

These come from `make flow` from an empty build/ on commit 0e5785b, 2026-12-23, and again
from `signoff sim signoff/pellogfilter.toml flow --corner tt`, which met all three rows. The
setup figure is the 20 ns bound on the clear pins. The worst path of the clock has 795 ns of
slack at the slow corner. The worst hold path is the synchroniser's second stage at the fast
corner. The routed block is 57 by 57 um with 13 flip-flops and 25 buffers that the flow adds
at the ports and for timing.

The flow took 59 s on 2 cores from an empty build/. Its own steps took 32 s of that, and
routing 13 s of those. CI runs it in the flow bench, held to 12 minutes.

- The 5 ns input edge is beyond the Liberty's 1.5 ns limit. The flow's final report lists a
  max slew violation at the first cell of each of the 11 inputs, which nothing inside the
  block can remove, and that cell's delay is extrapolated. The bench's violations count
  routing and antennas only. The transistor-level benches run the Yosys netlist of
  rtl/synth.tcl with the real edge.
- Both corners read the flow's one extraction corner. Only the net derate covers RC spread.
- The routed block gets no LVS, because the flow's `make lvs` fails as installed. KLayout
  cannot read the platform's CDL, whose conb_1 holds resistors without a value. Magic and
  netgen serve the analog core, and the analog benches simulate the Yosys netlist, not this
  block.

## Sequencer at transistor level

The analog benches simulate the Yosys netlist of rtl/synth.tcl in the kit's transistors, with
the clock's 5 ns edges through 1 kOhm. With ngspice's default trtol one time step can span
a flip-flop's clock-to-output delay and the next stage's setup, and the counter then races in
simulation, not in silicon. The clock (benches/clock.sp, and benches/clock.tcl for the long
decks) therefore carries a PWL breakpoint every tenth of vdd over the whole of each edge, so
no step inside an edge exceeds 0.27 ns wherever the clock buffer and the flip-flops switch.
Points from mid-edge on only let the sequencer race at ff, -40 C, 1.98 V, and points a fifth
of vdd apart on both edges left pre high to the end of the top count's record at ss_cold
(Design failures, "Sequencer raced at ff, -40 C, 1.98 V" and "Top count near its time
cap"). The sequencer decks' clock
(benches/sequencer_clock.sp) keeps the rising edge's points and carries one every fifth of
vdd on the falling edge, which cut the top count's time points by 16 to 19%.

- `sequencer` in signoff/pellogfilter.toml (benches/sequencer.sp) runs plf_seq alone, 0.2 pF
  on each output as the flow's constraints take, through three wake-ups at counts 0, 1 and 32
  with wake low for 2 us between them. `sequencer_top` (benches/sequencer_top.sp) runs the
  top count 255 alone beside it. Both skip the evaluation of devices whose terminals have
  not moved (ngspice's bypass).
- measure/sequence.tcl gives each output edge the index of the rising clock edge before it
  and counts pre against count + 1, preset against half of that rounded down, and the release
  from wake to pre against 3 edges. pd must fall with pre's rise and ready rise with its fall.
  The project rows sequencer_cycles and sequencer_top_cycles hold the worst difference at 0.
- An output that moves later than half a period after a rising edge, or that switches more
  than once in a wake-up, fails the measure with no figure.
- The function and wake benches count pre and preset the same way and fail with no figure on
  a miscount. They also print the largest output current and the charge into the ADC from the
  fall of pd to ready.
- `make crossings` runs the five clocked benches at the five crossings on a line of its own.

| corner | pre at counts 0, 1, 32, 255 | preset | release | worst error (cycles) | counts 0, 1, 32 (s) | top count (s) |
|---|---|---|---|---|---|---|
| tt | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 143 | 552 |
| ss_cold | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 164 | 582 |
| ff_hot | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 165 | 604 |
| ss_cold_res_low | 1, 2, 33 | 0, 1, 16 | 3 | 0 | 167 | not run |
| ff_hot_res_high | 1, 2, 33 | 0, 1, 16 | 3 | 0 | 167 | not run |
| ff_hot_low_supply | 1, 2, 33 | 0, 1, 16 | 3 | 0 | 154 | not run |
| ss_cold_high_supply | 1, 2, 33 | 0, 1, 16 | 3 | 0 | 180 | not run |
| ff_cold_high_supply | 1, 2, 33 | 0, 1, 16 | 3 | 0 | 255 | not run |

These are `signoff sim` runs of the schematic with the sequencer decks' clock, two to eight
runs at once on the host that ran CI last (commit efad54b with benches/sequencer_clock.sp).
The top count at ss_cold is `ngspice -b` on a `signoff sim` netlist with that clock edited
in. Under the clock of ten points
on each edge the top count took 666 to 702 s of its 720 in the clean-clone CI run of commit
5d3e1f1, and passed its 12 minutes at ff_cold_high_supply. The sequencer's own clock network
costs about 2.2 s a cycle of simulation on that host, and the 255-count wake-up cannot be shortened
without dropping the top count, so its margin to the cap stays near 15% there.

Run times of the other clocked benches, one `signoff sim` run a corner on this machine, before
(commit 2e7841c, plain clock edges after the active cycles) and after (commit 44e259a, the clock
held low):

| bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| function (s) | 292 | 119 | 253 | 123 | 267 | 141 |
| wake_high (s) | 166 | 114 | 181 | 144 | 175 | 117 |
| wake_low (s) | 322 | 178 | 346 | 231 | 311 | 194 |

The figures held: function -0.31548, -0.43937 and -0.37537 dB, wake_high 74.20, 67.77 and
56.56 us, wake_low 270.70, 244.83 and 240.44 us. At ff_cold_high_supply the function bench
passed its 12 minutes with plain edges after the active cycles, and takes 159 s with the
clock held low, reading -0.365 dB with pre at 33 cycles.

## Real-number model

rtl/plf_filter_model.sv models plf_filter in real numbers for the benches of the system
around it. It integrates the state equations (13a) to (13c) of "A New Current-Mode Synthesis
Method for Dynamic Translinear Filters and its Applications in Hearing Instruments" (Masmoudi
et al., section 3) in the capacitor currents, by forward Euler at a fixed step (parameter
STEP, 10 ns). Its parameters are measured on the blocks at one corner and read at time zero
from a plain-text file, one `name value` a line, named by `+model_parameters=FILE` or by the
parameter PARAMETERS. A file that misses, repeats or garbles a name stops the simulation.
tests/cases/plf_filter_model_tt.par holds the typical corner's.

| port | direction | description |
|---|---|---|
| pd | input | power-down, high = off |
| pre | input | precharge |
| code[4:0] | input | fc code |
| range | input | 1 = high range |
| iin | input, real | input current in A, bias plus signal |
| iout | output, real | output current in A |

With I from the code and range and C m V_T = 1 / (2 pi fc/I):

```
C m V_T dI_C1/dt = I I_C2 - I_Q I_C1       I_Q = I / Q                         (13a)
C m V_T dI_C2/dt = I (g I_in - I_C1)                                           (13b)
iout             = k I_C1 through one pole at f_p, the output mirror's         (13c)
```

- In power-down I_C1, I_C2 and iout are zero, as the capacitors are parked at vdda and the
  output is grounded.
- During pre both states sit at the precharge level and iout is zero, as the copies of I
  ran into vss during pre when the model was written. The transistors now pass I_C1 at the
  precharge level into iout during pre, up to some 2.4 I, which the model does not follow yet.
- After pre the loops start once the bias-start delay from the fall of pd has passed. Until
  then the states hold and iout stays zero.

| parameter | meaning | block run |
|---|---|---|
| current_RANGE_CODE | I (A) | plf_bias, plf_dac and plf_iq at every code, each copy into a source at its load's working voltage |
| fc_per_current_RANGE_CODE | fc/I (Hz/A), C with its loading and m | plf_core alone with that code's copies of I and I_Q, .ac |
| q_RANGE_CODE | Q, and so I_Q = I / Q as the loops see it | the same |
| gain_RANGE_CODE | g, I_C1 / I_in at low frequency | the same |
| precharge_RANGE_CODE | state current over I with C1 and C2 held at vpre, set to vp's level | plf_core alone, pre high, loops running |
| start_delay_low, start_delay_high | time (s) from the fall of pd until every copy of I and I_Q holds within 2% | plf_bias, plf_dac and plf_iq from power-down with pre high, low code 0 and high code 31 |
| mirror_gain | k, iout / I_C1 | operating point of the awake filter, code 9 of the high range |
| mirror_pole | f_p (Hz) | plf_outmirror alone, its phase lag at 32 kHz as one pole |

The load voltages, fixed biases, vr and vp come from the awake filter's operating point at
the same corner. A load source in place of the core's diode moves a copy by 0.013%.

**Model bench.** `model` in signoff/pellogfilter.toml (benches/model.tcl) runs those block
runs at the corner that signoff gives it and writes the parameter file. It then runs the
model in Icarus at the six settings of the tune bench, with 17 sines of 1 nA at multiples of
f0, about fc/16, read by a DFT over one period of f0, and runs benches/tune.sp on the
transistors. measure/model.tcl takes fc from both records as the tune bench does and prints
each setting and the largest error, fc_error_pct.

One run of `signoff sim signoff/pellogfilter.toml model --corner CORNER` a corner, extracted
plf_core, other blocks schematic, on commit 469a227, 2026-12-23:

| setting | tt model (kHz) | tt transistors (kHz) | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| low range, code 0 | 1.1434 | 1.1414 | 0.9171 | 0.9157 | 1.4923 | 1.4892 |
| low range, code 31 | 11.231 | 11.205 | 9.133 | 9.114 | 13.886 | 13.848 |
| low range, code 8 | 3.9246 | 3.9166 | 3.1719 | 3.1667 | 4.9283 | 4.9166 |
| high range, code 0 | 4.5850 | 4.5757 | 3.6988 | 3.6923 | 5.5542 | 5.5410 |
| high range, code 31 | 40.999 | 40.855 | 33.674 | 33.577 | 47.933 | 47.765 |
| high range, code 9 | 16.428 | 16.384 | 13.384 | 13.353 | 19.486 | 19.428 |
| fc_error_pct (at most 5) | 0.353 | | 0.289 | | 0.352 | |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias start, low range, code 0 (us) | 29.5 | 41.3 | 22.9 |
| bias start, high range, code 31 (us) | 256.3 | 269.9 | 31.5 |
| mirror gain | 1.0008 | 1.0006 | 1.0021 |
| mirror pole (kHz) | 787 | 1018 | 654 |
| run time on one core (min:s) | 1:44 | 2:16 | 1:31 |

The model reads high by 0.15 to 0.35% everywhere, a little more at the top codes. With the
schematic core (`--schematic`, tt, commit 6004eb2) it reads 0.003% high at the low range's
code 0 and 0.162% at the high range's code 31, so most of the offset comes with the
extraction. The
copies of the high range's code 31 reach 98% within 40 us of the fall of pd and then creep
for 200 us more at tt and ss_cold, so that range's bias-start delay is long.

## Logic bench

rtl/plf_top_tb.sv runs in Icarus with plf_seq driving pd and pre of the real-number model
as plf_top wires them. The model reads the typical corner's parameters
(tests/cases/plf_filter_model_tt.par), and its input is the 400 nA bias. The bench takes the
fixed codes from benches/settings.sp and the counts from the two wake decks, so it follows
`make sweep`. It prints `failures = N`, the figure of the logic bench in
signoff/pellogfilter.toml. `make logic` also prints the level figures and fails on any
failure.

| case | what is checked |
|---|---|
| reset with wake, count, code and range unknown | no unknown output, power-down |
| every 10 ns | no unknown output, the complements, power-down while wake or rst_n is low, ready held once reached, the model's output zero through power-down and pre |
| wake with counts 0, 1, 2, 3, 5, 32, 64 and 255 | two edges in the synchroniser, count + 1 cycles of pre, then ready, with count sampled at the release only |
| wake falling in pre, and with the clock stopped in pre and in ready | power-down at once, without an edge |
| wake pulses shorter than the synchroniser | no release |
| rst_n while asleep, after the first and second edge, in pre and in ready | power-down at once, the release synchronised again |
| code 31, then low range at code 8, set in ready | ready held, output within 0.5% of the new level after 200 and 500 us |
| wake-up, high range, code 9, count 32 | output within 2% of the settled level from 100 us after wake to the end of a 400 us record |
| wake-up, low range, code 8, count 64 | the same from 400 us, in an 800 us record |

The settled level is the awake model's DC level, k g I_in from the parameters that the model
read, as the transistor wake benches take theirs from an awake reference filter.

`make logic` on commit 9b35cf4, 2026-12-23, model at tt (parameters from the model bench at tt
on commit 9b35cf4), 1.8 s:

| figure | value | limit | status |
|---|---|---|---|
| wake-up, high range, code 9 (us) | 68.7 | at most 100 | met |
| wake-up, low range, code 8 (us) | 300.2 | at most 400 | met |
| high range, code 9 to 31 in ready, error after 200 us (%) | 0.000 | at most 0.5 | met |
| high range code 31 to low range code 8 in ready, error after 500 us (%) | -0.003 | at most 0.5 | met |
| failures | 0 | 0 | met |

The model's high-range wake-up, 68.7 us, sits near the transistors' 72.7 us at tt (wake_high,
the run under Results). With the planted fault that synchronises the fall of wake, a copy of
commit 2913554 read 6979 failures.

## Temperature drift of fc

We ran fc at the two fixed codes from -40 to 85 C at tt and 1.8 V (run C, schematic). The
figures are against 27 C, interpolated between the runs at 10 and 35 C.

| temperature (C) | fc, 16 kHz code (kHz) | drift (%) | fc, 4 kHz code (kHz) | drift (%) |
|---|---|---|---|---|
| -40 | 16.23 | -3.79 | 3.790 | -5.75 |
| -15 | 16.52 | -2.05 | 3.889 | -3.27 |
| 10 | 16.74 | -0.72 | 3.972 | -1.21 |
| 35 | 16.92 | 0.34 | 4.044 | 0.57 |
| 60 | 17.07 | 1.22 | 4.108 | 2.17 |
| 85 | 17.20 | 1.98 | 4.169 | 3.69 |

At 27 C fc is 16.86 kHz at the 16 kHz code and 4.021 kHz at the 4 kHz code. The drift is
that of the slope factor m, since I and V_T are both PTAT.

## Crossed corners

The specification's ranges allow crossings of the corners: slow and cold with low resistors
and capacitors, fast and hot with high ones, fast and hot at 1.62 V, slow and cold at 1.98 V,
and fast and cold at 1.98 V, where the sequencer once raced in simulation. We ran every block
bench and every clocked bench once at each (run D, every block schematic).

| figure | limit | ss_cold, low R | ff_hot, high R | ff_hot, 1.62 V | ss_cold, 1.98 V | ff, -40 C, 1.98 V |
|---|---|---|---|---|---|---|
| low range, codes 0 and 31 (kHz) | at most 2, at least 8 | 1.170, 11.69 | 1.222, 11.44 | 1.478, 13.79 | 0.992, 9.87 | 1.317, 12.96 |
| high range, codes 0 and 31 (kHz) | at most 8, at least 32 | 4.73, 43.2 | 4.56, 40.0 | 5.49, 47.7 | 4.01, 36.5 | 5.46, 48.5 |
| Q | 0.6 to 0.85 | 0.638 to 0.704 | 0.694 to 0.758 | 0.671 to 0.749 | 0.673 to 0.729 | 0.703 to 0.779 |
| THD (%) | at most 1 | 0.382 | 0.307 | 0.328 | 0.342 | 0.178 |
| dynamic range (dB) | at least 50 | 50.28 | 52.68 | 51.51 | 52.07 | 50.52 |
| input bias against 400 nA (%) | at most 5 | 5.50, missed | 6.14, missed | 2.95 | 3.85 | 3.40 |
| power-down at the crossing's temperature (nA) | at most 100 | 0.23 | 5.82 | 5.63 | 0.34 | 0.33 |
| core from both extreme states (%) | at most 1 | 0.28 | 0.20 | 0.06 | 0.23 | 0.30 |
| bias start (us) | at most 33 | 26.8 | 26.8 | 22.8 | 26.1 | 25.0 |
| sequencer alone, cycle count error | 0 | 0 | 0 | 0 | 0 | 0 |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.08 | -0.39 | -0.24 | -0.29 | -0.35 |
| wake-up, high range, code 9 (us) | at most 100 | 71.2 | 69.7 | 65.0 | 74.9 | 62.4 |
| wake-up, low range, code 8 (us) | at most 400 | 213.5 | 282.5 | 180.3 | 308.4 | 262.4 |

The resistor's corner spread acts on the CTAT share of the input bias alone, which sets its
error at the two resistor crossings. Those two cases and the dynamic range's margin are on
the pending list.

## Buffer deviation

The specification names balanced up-down PMOS source-follower buffers for the capacitors. We
use NMOS flipped voltage followers, each balanced by an identical follower on the reference
node. A PMOS follower lifts the loops one V_SG above the capacitors that their product devices
must feed. We compared the two on the core's b1 load at the top code of the high range, at
ss_cold and 1.62 V (run E, schematic).

| figure | PMOS source follower | flipped follower | limit |
|---|---|---|---|
| loading factor of the capacitor, I_C1 of 400 to 800 nA | 2.16 to 2.38 | 1.011 to 1.012 | at most 1.1 |
| change of the level shift from 400 to 800 nA (mV) | 31 | 0.2 | |
| gate of the loop diodes (V) | 1.485 | 0.716 | |
| iin level (V) | 1.347 | 0.700 | |
| bias current taken by the 10 MOhm source (nA) | 135 | 70 | |

The flipped follower's loading and level shift come from the same block run, and its iin
level and source current from the filter as built. The PMOS follower misses the loading row
by a factor of two and leaves the loop diodes' gates 0.14 V under vdda. The flipped followers
are feedback loops, so their peaking is a row at every corner (follower peaking in the results
table).

## Pending

These items are open, as listed in the project's pending list. Every row of the
specification is met at the CI corners.

- The input bias at the two resistor crossings, 5.50% and 6.14% against 5% (run D).
- The design review's margin aims: dynamic range 52 dB at every corner and crossing (51.67 dB
  at ff_hot, 50.28 dB at ss_cold with low resistors) and Q within 0.64 to 0.80 (0.630 in the
  mismatch run, 0.638 at ss_cold with low resistors). The 54 dB stretch is missed
  everywhere, and the 0.5% THD stretch is met everywhere.
