# pellogfilter

pellogfilter is a tunable second-order log-domain low-pass filter IP on SKY130 for a
duty-cycled vibration sensor. It sits between a current-output front end and the ADC's input
mirror, takes about 8.4 uA, holds fc from -40 to 85 C without trim and wakes from power-down
under control of its own sequencer. It is built by state-space dynamic translinear
synthesis, after "A New Current-Mode Synthesis Method for Dynamic Translinear Filters and
its Applications in Hearing Instruments" (Masmoudi et al., sections 2 and 3): each
capacitor current is a product of currents formed by up-down translinear loops of
subthreshold nfet_01v8, so fc = I/(2 pi C m V_T) and Q = I/I_Q.

The capacitors are buffered by NMOS flipped voltage followers, each balanced by an identical
follower on the reference node. This is a deviation from the specification, which names
balanced up-down PMOS source-follower buffers. A PMOS follower lifts the loops one V_SG
above the capacitors that their product devices must feed. In a block run at ss_cold and
1.62 V on the top code's b1 load (`make deviation`, schematic) it loaded the capacitor by a
factor of 2.2 to 2.4, where the flipped follower gives 1.01 and the limit is 1.1. It also
lifted iin from 0.70 to 1.35 V, so the 10 MOhm source takes 135 nA of the input bias
rather than 70 nA, and it put the loop diodes' gates within 0.14 V of vdda. The figures are
in the design review notes under "Buffer deviation".

## Block diagram

```
 iref (PTAT)                   clk  rst_n  wake  count[7:0]
    |                           |     |     |      |
+---v------+               +----v-----v-----v------v----+
| plf_bias |-- i_vc -->    |          plf_seq           |--> ready
+-+--+--+--+  plf_vc --vr  +-------+-------------+------+
  |  |  |            |             pd, pd_n      pre, pre_n  (to every analog block)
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

| block | file | what it holds |
|---|---|---|
| plf_core | cells/plf_core.sp | translinear loops with their diodes of I at 4 I, C1 and C2 (16 MIM units each), flipped followers at 500 nA, I2 mirror under matched limiters, park and precharge switches; drawn by layout/plf_core.tcl |
| plf_vc | cells/plf_vc.sp | self-cascode reference vp, one follower shift above r, and vr, vp through a replica-biased low-pass of 20 pF, bypassed during pre. During pre only, vpre (a copy of vp for the precharge of C1 and C2) and a second copy joined to vp |
| plf_bias | cells/plf_bias.sp | iref intake with series switch, a metered start kick into ref at the rise of pre, fixed biases, the DAC line's 400 nA and its boost during pre, flat 400 nA from a PTAT and a CTAT share |
| plf_dac | cells/plf_dac.sp | 5-bit DAC, I = I_LSB (3 + code), range bit about four, a steering array of units for each copy of 4 I on one line of fixed current, filtered after the precharge |
| plf_iq | cells/plf_iq.sp | steering array for I_Q = 1.71 I on the DAC's line |
| plf_inbias | cells/plf_inbias.sp | cascoded 1:1 PMOS mirror of the flat bias into iin |
| plf_outmirror | cells/plf_outmirror.sp | cascoded 1:1 PMOS mirror of I_C1 into iout, the output grounded until ready |
| plf_seq | rtl/plf_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd cells by `make` |
| plf_filter, plf_top | cells/ | parents that only wire the leaves |

## Results

The clean-clone CI run of commit 5a1f0bb on 2026-12-23 (`.ci/run`, every configuration in
signoff/), at tt 1.8 V 27 C, ss_cold 1.62 V -40 C with high R and C, and ff_hot 1.98 V 85 C
with low R and C. plf_core is its extracted layout (signoff extracts build/gds/plf_core.gds),
and every other block is its schematic with estimated wire loads. The model row compares the
real-number model with those transistors. Noise is estimated from .noise.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| low range, lowest code (kHz) | at most 2 | 1.142 | 0.916 | 1.491 | met |
| low range, top code (kHz) | at least 8 | 11.20 | 9.11 | 13.84 | met |
| high range, lowest code (kHz) | at most 8 | 4.58 | 3.69 | 5.54 | met |
| high range, top code (kHz) | at least 32 | 40.75 | 33.49 | 47.62 | met |
| fc at the 16 kHz code, 9 (kHz) | figure | 16.37 | 13.34 | 19.41 | |
| fc at the 4 kHz code, 8 (kHz) | figure | 3.92 | 3.17 | 4.92 | |
| Q over the range ends and the fixed codes | 0.6 to 0.85 | 0.683 to 0.788 | 0.620 to 0.732 | 0.714 to 0.824 | met |
| Q, 30 mismatch samples at tt | 0.6 to 0.85 | 0.631 to 0.829 | | | met |
| THD, 1 kHz, 200 nA peak (%) | at most 1 | 0.365 | 0.421 | 0.293 | met (stretch 0.5 met) |
| dynamic range (dB) | at least 50 | 51.65 | 51.94 | 50.92 | met (stretch 54 missed) |
| output noise, 10 Hz to 2 fc (pA rms) | | 370 | 358 | 402 | |
| power-down current at 85 C (nA) | at most 100 | 2.19 | 1.40 | 5.71 | met |
| input bias against 400 nA (%) | at most 5 | 1.56 | 4.26 | 3.40 | met |
| buffer loading factor, C1 and C2 | at most 1.1 | 1.001, 1.004 | 1.001, 1.008 | 1.000, 1.002 | met |
| follower peaking, b1, b2 and r (dB) | -1 to 1 | -0.08, 0.79, 0.37 | -0.08, 0.69, 0.35 | -0.08, 0.83, 0.40 | met |
| core from both extreme capacitor states (%) | at most 1 | 0.57 | 0.30 | 0.31 | met |
| bias start (us) | at most 33 | no figure | 276.0 | no figure | missed |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.32 | -0.44 | -0.38 | met |
| wake-up, high range, code 9 (us) | at most 100 | 74.2 | 67.8 | 56.6 | met |
| wake-up, low range, code 8 (us) | at most 400 | 270.7 | 244.9 | 240.4 | met |
| supply current, top code (uA) | at most 10 | 8.53 | | | met |
| model against transistors, worst fc error of six settings (%) | at most 5 | 0.35 | 0.30 | 0.34 | met |
| logic bench failures | 0 | 0 | | | met |
| flow, setup slack, worse of slow and fast (ns) | at least 0 | 18.10 | | | met |
| flow, hold slack, worse of slow and fast (ns) | at least 0 | 0.106 | | | met |
| flow, routing DRC and antenna violations | 0 | 0 | | | met |

The bias start is the one row missed (signoff/pending has it). At ss_cold every copy of I
holds within 1% from 37 us, but the loop diode on b1 settles only at 276 us, and at tt and
ff_hot a copy ends just outside its 1% band (I_Q 1.02% low at tt, the copy for r 1.10% low
at ff_hot). The copies sit about 1% below their awake level through pre and dip 5.5% at its
fall, as they turn from vss into the loop diodes.

Blank cells are corners that the row does not run or whose worst figure the run's table
does not split out. The fixed codes are 9 for 16 kHz and 8 for 4 kHz, from `make sweep`
at tt with the extracted core.

Figures not from that run:
- Temperature drift of fc at tt, 1.8 V, from -40 to 85 C (`make drift` on commit 5a1f0bb,
  every block schematic, the core included): -3.9% to +2.0% at the 16 kHz code (16.74 kHz at
  27 C) and -5.7% to +3.6% at the 4 kHz code (4.00 kHz at 27 C), worst at -40 C. The earlier
  circuit gave -3.1% to +1.4% at the 16 kHz code. The cause of the wider span is not analysed.
- The crossed corners (`make crossings`, same commit and netlist): THD 0.31 to 0.38% and
  dynamic range 49.99 to 51.92 dB where the operating point was solved, input bias error 2.95
  to 6.14%, fc and Q within their rows wherever tune ran. The misses are listed in
  signoff/pending: input bias 5.50% (ss_cold, low resistors) and 6.14% (ff_hot, high
  resistors), 49.99 dB (ss_cold, low resistors), and at ss_cold with 1.98 V a failed
  operating point in tune (no figure) and thd (164.5%, from a wrong starting state). The bias
  start misses as at the main corners, 230.1 and 254.5 us at the two ss_cold crossings and no
  figure at the two ff_hot crossings.
- The PMOS follower's block run is under "Buffer deviation" in the design review notes.

## Drawn core

![plf_core layout](doc/plf_core_layout.png)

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
- The two limiters of the I2 mirror, W80 L8 each, are drawn in four fingers of W20 side by
  side in one orientation, beside Xp2d and Xp2o in the n-well group.
- C1 and C2 alternate unit by unit on an 8 by 4 grid inside a ring of 28 dummy units whose
  plates are shorted. Their bottom plates share one met3 sheet. Met5 strips join the top plates.
- The three 6 pF follower plates stand in a row of their own under the array. A plate's met3
  bottom cannot cross a row's met3 tracks, so none sits over the devices.
- Each follower pair sits in its own deep n-well, its n-well ring on vdda and its p-well tap
  ring on the follower's source. A substrate tie ring on vss surrounds the core.

| item | figure |
|---|---|
| area | 393 x 408 um, 0.160 mm2 |
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic and netgen | match uniquely, 51 devices and 25 nets once netgen joins parallel units, 15 ports |
| wiring capacitance | 3962 fF, of it 0.75 pF from C1 and 0.75 pF from C2 to vss, 24 fF between them |
| core Q at code 9, 30 mismatch samples, tt | 0.706 to 0.778 (0.6 to 0.85) |

DRC, LVS and the core's Q come from the clean-clone CI run of commit 5a1f0bb (SIGNOFF PASS
for plf_core), which also caught the planted layout fault by LVS. The wiring capacitance comes
from `signoff run signoff/plf_core.toml -j 2` on the layout of commit ff1c2b6, whose only
change since is the precharge switches' far side, moved from vp to the new port vpre. The
core bench alone at tt (`signoff sim signoff/plf_core.toml core --corner tt --samples 0`)
gives 16.06 kHz and Q 0.743 on the extraction, 16.41 kHz and Q 0.734 on the schematic. The
whole filter at tt, code 9 of the high range, from `signoff sim signoff/pellogfilter.toml
tune --corner tt --samples 0` and `noise --corner tt` (with `--schematic` for the schematic
core):

| netlist of the core | fc (kHz) | Q | output noise (pA rms) | dynamic range (dB) |
|---|---|---|---|---|
| schematic | 16.76 | 0.724 | 377.4 | 51.47 |
| extracted layout | 16.38 | 0.733 | 370.9 | 51.62 |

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
no step inside an edge exceeds 0.2 ns wherever the clock buffer and the flip-flops switch.
Points from mid-edge on only let the sequencer race at ff, -40 C, 1.98 V (doc/failures.md).

- `sequencer` in signoff/pellogfilter.toml (benches/sequencer.sp) runs plf_seq alone, 0.2 pF
  on each output as the flow's constraints take, through four wake-ups at counts 0, 1, 32 and
  255 with wake low for 2 us between them.
- measure/sequence.tcl gives each output edge the index of the rising clock edge before it
  and counts pre against count + 1, preset against half of that rounded down, and the release
  from wake to pre against 3 edges. pd must fall with pre's rise and ready rise with its fall.
  The project row sequencer_cycles holds the worst difference at 0.
- An output that moves later than half a period after a rising edge, or that switches more
  than once in a wake-up, fails the measure with no figure.
- The function and wake benches count pre and preset the same way and fail with no figure on
  a miscount. They also print the largest output current and the charge into the ADC from the
  fall of pd to ready.
- `make crossings` runs the four clocked benches at the five crossings on a line of its own.

| corner | pre at counts 0, 1, 32, 255 | preset | release | sequencer_cycles | run time (min:s) |
|---|---|---|---|---|---|
| tt | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 7:38 |
| ss_cold | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 8:51 |
| ff_hot | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 8:17 |
| ff_cold_high_supply | 1, 2, 33, 256 | 0, 1, 16, 128 | 3 | 0 | 11:04 |

These are `signoff sim` runs of commit 4d1deb1 on this machine, two at once with other work
beside them. The sequencer's own clock network costs 1.4 to 2 s a cycle of simulation, and
the bench's 319 cycles cannot be shortened without dropping a count, so it is the longest
clocked run. At ff_cold_high_supply it is within a minute of its 12-minute limit.

At the five crossings of runs/crossings.toml (`signoff sim` of the four clocked benches, -j 2,
commit 770fe2c, every block schematic) every count came out right, and the rows held:

| crossing | sequencer_cycles | function (dB) | wake_high (us) | wake_low (us) | sequencer run time (min:s) |
|---|---|---|---|---|---|
| ss_cold_res_low | 0 | -0.162 | 63.5 | 217.7 | 8:33 |
| ff_hot_res_high | 0 | -0.404 | 65.5 | 281.0 | 7:36 |
| ff_hot_low_supply | 0 | -0.253 | 59.8 | 178.4 | 8:07 |
| ss_cold_high_supply | 0 | -0.393 | 68.4 | 236.9 | 8:46 |
| ff_cold_high_supply | 0 | -0.365 | 72.1 | 261.0 | 11:12 |

The function, wake_high and wake_low runs there took 2:21 to 2:47, 1:42 to 2:09 and 2:58 to
3:28. ff_cold_high_supply is ff at -40 C and 1.98 V with low resistors and capacitors, as
ff_hot has them.

Run times of the other clocked benches, one `signoff sim` run a corner on this machine, before
(commit 2e7841c, plain clock edges after the active cycles) and after (commit 44e259a, the clock
held low):

| bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| function (s) | 292 | 119 | 253 | 123 | 267 | 141 |
| wake_high (s) | 166 | 114 | 181 | 144 | 175 | 117 |
| wake_low (s) | 322 | 178 | 346 | 231 | 311 | 194 |
| supply (s) | 194 | 277 | 169 | 270 | 167 | 270 |
| powerdown (s) | 36 | 73 | 44 | 73 | 37 | 60 |

supply and powerdown keep benches/clock.sp, running throughout their 150 and 30 us, so the
points over the whole edge cost them 40 to 100% more time (after: commit b40cc73). Their
figures held within 0.5%.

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
- During pre both states sit at the precharge level and iout is zero, since the copies of I
  run into vss.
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

## Commands

The main job, the function bench at tt (the whole circuit woken by its sequencer):

    make function

The tests, which run the Tcl measurement tests and then the whole sign-off:

    make test

The sequencer through the stock OpenROAD flow, with its three figures:

    make flow

The sequencer with the filter model in Icarus, the logic bench:

    make logic

`make` alone synthesises the sequencer, draws the core's layout and writes the clocks of
the function and wake benches (benches/clock.tcl) into build/.
`make picture` renders doc/plf_core_layout.png from the built GDS. `make sweep` rewrites
benches/settings.sp from a sweep of fc against code at tt, and `make oplist` lists the
operating point of every device at ss_cold. `make datasheet` runs the benches behind the
datasheet's plots at tt and writes the plots into doc/.

## Tools

- signoff, the project's sign-off command. `make test` ends with its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
  in signoff/pending.
- ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, netgen, KLayout with its Python
  module at $PYTHON_EXE, tclsh 8.6 with tcllib, GNU make, and the sky130A kit under $PDK_ROOT.
- OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, for `make flow`.

`.ci/run` checks these, installs what Debian serves, builds, runs `make test` and ends with
a count of passed and failed steps.

## CI

The `.ci/run` on a clean clone of commit 5a1f0bb, with an empty HOME, took 17 minutes
(1001 s) on 8 cores and ended with 282 passed, 0 failed: SIGNOFF OPEN for pellogfilter (28 of
29 rows met, bias_start failing and listed in signoff/pending) and SIGNOFF PASS for plf_core
(DRC, LVS, the core's Q over 30 samples, the layout fault). The three planted circuit and
logic faults and the layout fault were caught. Each clocked bench is held to 12 minutes, so
a run that slows past that fails rather than stretching CI. The later clean-clone runs, of
commit 7c6acc8 (documents, pending notes and the crossings' configuration changed since
5a1f0bb) and of 82a96f8 (the long benches' clocks built by make in one place), took 15 and
18 minutes and ended the same way, 282 passed, 0 failed, with the same figures.

The run before 5a1f0bb, of commit b6c1847 with the same circuit, took 18 minutes and ended 281
passed, 1 failed: the function bench at ff_hot passed its 12-minute cap. The runs of
cea07bc and 6486665 before those took 21 and 22 minutes, and in the second wake_low passed
its cap at every corner. The failure notes under "wake_low at its time cap" give the three
steps that brought the clocked runs down.

Three things keep the clocked runs short. The clock's 5 ns edges carry a PWL breakpoint every
tenth of vdd over the whole edge, so ngspice resolves each edge with short steps and the
default trtol serves the rest. The function and wake benches run the clock only while the
sequencer acts, to eight cycles past the precharge, and then hold it low (benches/clock.tcl).
Equal units in parallel are one kit instance with m, and the wake benches solve the awake
reference filter in an operating-point run of its own (benches/wake_reference.sp, run by
benches/wake.tcl), so the clocked transient carries only the filter under test.

## Open items

signoff/pending lists every row not met, with its figure, and every part not built yet.
