# pellogfilter

pellogfilter is a tunable second-order log-domain low-pass filter IP on SKY130 for a
duty-cycled vibration sensor. It sits between a current-output front end and the ADC's input
mirror, takes about 9.3 uA with the datasheet's reference source, holds fc from -40 to 85 C
without trim and wakes from power-down under control of its own sequencer. It is built by
state-space dynamic translinear synthesis, after "A New Current-Mode Synthesis Method for
Dynamic Translinear Filters and its Applications in Hearing Instruments" (Masmoudi et al.,
sections 2 and 3): each capacitor current is a product of currents formed by up-down
translinear loops of subthreshold nfet_01v8, so fc = I/(2 pi C m V_T) and Q = I/I_Q.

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

| block | file | what it holds |
|---|---|---|
| plf_core | cells/plf_core.sp | translinear loops with their diodes of I at 4 I, C1 and C2 (16 MIM units each), flipped followers at 700 nA and boosted while preset is high, I2 mirror under matched limiters, steering of the devices that write into C1 and C2 during pre, park, precharge and power-down switches. Drawn by layout/plf_core.tcl |
| plf_vc | cells/plf_vc.sp | self-cascode reference vp, one follower shift above r, and vr, vp through a replica-biased low-pass of 20 pF, bypassed during pre. During pre only, vpre (a copy of vp for the precharge of C1 and C2) and a second copy joined to vp |
| plf_bias | cells/plf_bias.sp | iref intake with series switch, a metered start kick into ref at the rise of pre, fixed biases, the DAC line's 400 nA and its boost while preset is high, flat 400 nA from a PTAT and a CTAT share |
| plf_dac | cells/plf_dac.sp | 5-bit DAC, I = I_LSB (3 + code), range bit about four, a steering array of units for each copy of 4 I on one line of fixed current, filtered after the precharge. The copies drain into the loop diodes through pre, with a preset copy of the selected low units in pre's first half, and the diodes' gates are tied to vss in power-down |
| plf_iq | cells/plf_iq.sp | steering array for I_Q = 1.75 I on the DAC's line, built of the copies' own unit |
| plf_inbias | cells/plf_inbias.sp | cascoded 1:1 PMOS mirror of the flat bias into iin, its gate filtered by 10 pF and driven by an assist diode over the first half of pre |
| plf_outmirror | cells/plf_outmirror.sp | cascoded 1:1 PMOS mirror of I_C1 into iout, the output grounded until ready |
| plf_seq | rtl/plf_seq.sv | wake-up sequencer with preset over the first half of pre, synthesised to sky130_fd_sc_hd cells by `make` |
| plf_filter, plf_top | cells/ | parents that only wire the leaves |

## Results

The clean-clone CI run of commit 130a095 on 2026-12-24 (`.ci/run`, every configuration in
signoff/), at tt 1.8 V 27 C, ss_cold 1.62 V -40 C with high R and C, and ff_hot 1.98 V 85 C
with low R and C. plf_core is its extracted layout (signoff extracts build/gds/plf_core.gds),
and every other block is its schematic with estimated wire loads. The model row compares the
real-number model with those transistors. Noise is estimated from .noise. The fixed codes
are 9 for 16 kHz and 8 for 4 kHz, from `make sweep` at tt. Blank cells are corners that the
row does not run. Every row is met.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| low range, lowest code (kHz) | at most 2 | 1.140 | 0.914 | 1.491 |
| low range, top code (kHz) | at least 8 | 11.23 | 9.15 | 13.88 |
| high range, lowest code (kHz) | at most 8 | 4.58 | 3.70 | 5.55 |
| high range, top code (kHz) | at least 32 | 41.10 | 33.92 | 47.96 |
| Q over the range ends and the 16 kHz code | 0.6 to 0.85 | 0.678 to 0.746 | 0.649 to 0.709 | 0.700 to 0.779 |
| THD, 1 kHz, 200 nA peak (%) | at most 1 (stretch 0.5) | 0.365 | 0.420 | 0.293 |
| dynamic range (dB) | at least 50 (stretch 54) | 52.08 | 52.23 | 51.67 |
| power-down current at 85 C (nA) | at most 100 | 2.63 | 1.84 | 5.82 |
| power-down current at the corner's own temperature (nA) | at most 100 | 0.32 | 0.23 | 5.82 |
| input bias against 400 nA (%) | at most 5 | 1.56 | 4.26 | 3.40 |
| buffer loading factor, C1 | at most 1.1 | 1.0003 | 1.0007 | 1.0001 |
| buffer loading factor, C2 | at most 1.1 | 1.0021 | 1.0042 | 1.0013 |
| follower peaking, b1 (dB) | -1 to 1 | -0.07 | -0.08 | -0.07 |
| follower peaking, b2 (dB) | -1 to 1 | 0.79 | 0.78 | 0.78 |
| follower peaking, r (dB) | -1 to 1 | 0.58 | 0.46 | 0.70 |
| core from both extreme capacitor states (%) | at most 1 | 0.57 | 0.42 | 0.21 |
| bias start (us) | at most 33 | 21.9 | 27.8 | 23.7 |
| sequencer alone, worst cycle count error | 0 | 0 | 0 | 0 |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.30 | -0.34 | -0.36 |
| wake-up, high range, code 9 (us) | at most 100 | 69.2 | 79.9 | 62.7 |
| wake-up, low range, code 8 (us) | at most 400 | 281.9 | 247.9 | 243.4 |
| supply current, top code (uA) | at most 10 | 9.33 |  |  |
| model against transistors, worst fc error of six settings (%) | at most 5 | 0.29 | 0.25 | 0.31 |
| logic bench failures | 0 | 0 |  |  |
| flow, setup slack, worse of slow and fast (ns) | at least 0 | 17.84 |  |  |
| flow, hold slack, worse of slow and fast (ns) | at least 0 | 0.112 |  |  |
| flow, routing DRC and antenna violations | 0 | 0 |  |  |
| Q, 30 mismatch samples at tt | 0.6 to 0.85 | 0.630 to 0.770 | | |

The crossed corners (`make crossings` on the circuit of commit 628d10f, every block
schematic, five crossings) meet every row but the input bias at the two resistor crossings,
5.50% at ss_cold with low resistors and 6.14% at ff_hot with high resistors, against 5%.
There the dynamic range reads 50.28 to 52.68 dB, Q 0.638 to 0.779, the bias start 22.8 to
26.8 us, power-down 0.23 to 5.82 nA at each crossing's own temperature, the function -0.08
to -0.39 dB and the wake-up 62.4 to 74.9 us and 180 to 308 us, and the sequencer counts
right at all five. The datasheet has the table, the drift of fc over temperature and the
plots, and signoff/pending lists what is open.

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

The `.ci/run` on a clean clone of commit 130a095, with an empty HOME, took 15 minutes
(892 s) on 8 cores and ended with 339 passed, 0 failed: SIGNOFF PASS for pellogfilter (31 of
31 rows and the three planted circuit and logic faults) and SIGNOFF PASS for plf_core (DRC,
LVS, extraction, the core's Q over 30 samples, the layout fault). signoff/pending, which CI
prints, holds the design review's margin aims and the input bias at two crossings, none of
them a locked row. Each clocked bench is held to 12 minutes, so a run that slows past that
fails rather than stretching CI.

The clean-clone run of commit b659147, which changes documents and renames one node of
plf_inbias, took 16 minutes and ended the same way, 339 passed, 0 failed, with the same
figures.

The two clean-clone runs before it failed, and their causes are in Design failures. The run
of commit 86042fb ended 337 passed, 1 failed, as tune, thd and noise stopped on a parameter
that the start fixture had gained ("Awake fixture without the start fixture's new
parameter"), and core_states read 1.05% at ss_cold. The run of commit 72794f0 met every row
and ended 338 passed, 1 failed, as the two planted DAC faults gave no figure ("Planted DAC
faults without a figure").

Three things keep the clocked runs short. The clock's 5 ns edges carry a PWL breakpoint every
tenth of vdd over the whole edge, so ngspice resolves each edge with short steps and the
default trtol serves the rest. The function and wake benches run the clock only while the
sequencer acts, to eight cycles past the precharge, and then hold it low (benches/clock.tcl).
The sequencer's outputs are static from then on, so the filter sees no difference, but the
coupling of a running clock into the analog blocks after ready is not simulated there. The
sequencer bench and the supply and power-down records keep the clock running throughout.
Equal units in parallel are one kit instance with m, and the wake benches solve the awake
reference filter in an operating-point run of its own (benches/wake_reference.sp, run by
benches/wake.tcl), so the clocked transient carries only the filter under test. The
sequencer's top count is the longest clocked run. It runs in a deck of its own
(sequencer_top) beside counts 0, 1 and 32, with device bypass and a clock whose falling edge
carries a point every fifth of vdd rather than every tenth (benches/sequencer_clock.sp). It
took 9.2 to 10.1 minutes a corner with `signoff sim` on the host that ran CI last, against
11.1 to 11.7 in CI with ten points on each edge. The supply record ends at 80 us and takes
its mean over the last 20 us, 5.6 minutes at tt there, where the 150 us record passed its 12
minutes in two CI runs.

The clean-clone CI run of commit 26e08ad took 29 minutes and ended 341 passed, 0 failed:
SIGNOFF PASS for pellogfilter (32 of 32 rows, 3 of 3 faults) and for plf_core. The supply
bench read 9.329 uA at tt in 6.8 minutes, the top count took 518 to 554 s a corner and counts
0, 1 and 32 under 3 minutes. The clone sat outside the project's folder, so signoff compared
no lock there. The next clean-clone run, of commit 50a217b, ended 340 passed, 1 failed: the
top count gave no figure within 12 minutes at any corner while the host ran a fifth to a
third slower (Design failures, "Top count near its time cap"). The runs of commits de44366 and 5d3e1f1 before it ended 339 passed, 1 failed,
as the 150 us supply record gave no figure within 12 minutes at tt.

## Open items

signoff/pending lists every row not met, with its figure, and every part not built yet.
