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
| plf_inbias | cells/plf_inbias.sp | cascoded 1:1 PMOS mirror of the flat bias into iin, its gate filtered by 10 pF and driven by a helper diode over the first half of pre |
| plf_outmirror | cells/plf_outmirror.sp | cascoded 1:1 PMOS mirror of I_C1 into iout, the output grounded until ready |
| plf_seq | rtl/plf_seq.sv | wake-up sequencer with preset over the first half of pre, synthesised to sky130_fd_sc_hd cells by `make` |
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

The bias start was the one row missed in that run. The circuit since then meets it and
holds every node in power-down, with the figures under "Bias start and power-down" below.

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
