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
| plf_vc | cells/plf_vc.sp | self-cascode reference vp, one follower shift above r, and vr, vp through a replica-biased low-pass of 20 pF, bypassed during pre |
| plf_bias | cells/plf_bias.sp | iref intake with series switch, fixed biases, the DAC line's 400 nA, flat 400 nA from a PTAT and a CTAT share |
| plf_dac | cells/plf_dac.sp | 5-bit DAC, I = I_LSB (3 + code), range bit about four, a steering array of units for each copy of 4 I on one line of fixed current, filtered after the precharge |
| plf_iq | cells/plf_iq.sp | steering array for I_Q = 1.67 I on the DAC's line |
| plf_inbias | cells/plf_inbias.sp | cascoded 1:1 PMOS mirror of the flat bias into iin |
| plf_outmirror | cells/plf_outmirror.sp | cascoded 1:1 PMOS mirror of I_C1 into iout |
| plf_seq | rtl/plf_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd cells by `make` |
| plf_filter, plf_top | cells/ | parents that only wire the leaves |

## Results

One run of `make test` (every configuration in signoff/) on commit b49c149 of this
circuit, on 2026-12-23, at tt 1.8 V 27 C, ss_cold 1.62 V -40 C with high R and C, and ff_hot
1.98 V 85 C with low R and C. plf_core is its extracted layout (signoff extracts
build/gds/plf_core.gds), and every other block is its schematic with estimated wire loads.
No figure comes from the model, which is not built. Noise is estimated from .noise. The run
took 20 minutes on 8 cores and ended SIGNOFF FAIL only because the DAC fault's patch no
longer applied; the patch is refreshed since, and the clean-clone CI is recorded under CI.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| low range, lowest code (kHz) | at most 2 | 1.141 | 0.916 | 1.489 | met |
| low range, top code (kHz) | at least 8 | 11.21 | 9.11 | 13.85 | met |
| high range, lowest code (kHz) | at most 8 | 4.58 | 3.69 | 5.54 | met |
| high range, top code (kHz) | at least 32 | 40.85 | 33.58 | 47.77 | met |
| fc at the 16 kHz code, 9 (kHz) | figure | 16.38 | 13.35 | 19.43 | |
| fc at the 4 kHz code, 8 (kHz) | figure | 3.92 | 3.17 | 4.92 | |
| Q over the range ends and the fixed codes | 0.6 to 0.85 | 0.696 to 0.809 | 0.637 to 0.753 | 0.730 to 0.845 | met |
| Q, 30 mismatch samples at tt | 0.6 to 0.85 | 0.646 to 0.848 | | | met |
| THD, 1 kHz, 200 nA peak (%) | at most 1 | 0.365 | 0.420 | 0.293 | met (stretch 0.5 met) |
| dynamic range (dB) | at least 50 | 51.62 | 51.91 | 50.89 | met (stretch 54 missed) |
| output noise, 10 Hz to 2 fc (pA rms) | | 371 | 359 | 404 | |
| power-down current at 85 C (nA) | at most 100 | 1.37 to 5.66 over the corners | | 5.66 | met |
| input bias against 400 nA (%) | at most 5 | 1.56 | 4.26 | | met |
| buffer loading factor, C1 and C2 | at most 1.1 | | 1.001, 1.008 | | met |
| follower peaking, b1, b2 and r (dB) | -1 to 1 | -0.08, 0.81, 0.36 | -0.08, 0.71, 0.34 | -0.08, 0.84, 0.39 | met |
| core from both extreme capacitor states (%) | at most 1 | 0.34 | 0.30 | 0.31 | met |
| bias start (us) | at most 33 | no figure | no figure | no figure | missed |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.29 | -13.56 | -0.35 | missed at ss_cold |
| wake-up, high range, code 9 (us) | at most 100 | 72.7 | no figure | 97.9 | missed at ss_cold |
| wake-up, low range, code 8 (us) | at most 400 | 288.1 | 238.2 | 244.5 | met |
| supply current, top code (uA) | at most 10 | 8.42 | | | met |
| logic bench failures | 0 | 0 | | | met |

Blank cells are corners that the row does not run or whose worst figure the run's table
does not split out. The fixed codes are 9 for 16 kHz and 8 for 4 kHz, from `make sweep`
at tt on this circuit with the extracted core.

Figures not from that run:
- Temperature drift of fc at tt, 1.8 V, from -40 to 85 C (`make drift`, schematic), was run
  on the earlier circuit with the first cut's core and DAC: -3.1% to +1.4% at the 16 kHz
  code and -3.3% to +2.0% at the 4 kHz code against 27 C. It was not rerun on this circuit.
- The crossed corners (`make crossings`) were run at ss_cold with low resistors only, on the
  earlier circuit: input bias 4.99%, THD 0.37%, dynamic range 45.6 dB. They were not run on
  this circuit.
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
| LVS, Magic and netgen | 90 devices and 15 ports match |
| wiring capacitance | 3962 fF, of it 0.75 pF from C1 and 0.75 pF from C2 to vss, 24 fF between them |
| core Q at code 9, 30 mismatch samples, tt | 0.706 to 0.778 (0.6 to 0.85) |

These come from `signoff run signoff/plf_core.toml -j 2` (SIGNOFF PASS) on the extracted
layout of commit ff1c2b6, 2026-12-23, which also caught the planted layout fault by LVS. The
core bench alone at tt (`signoff sim signoff/plf_core.toml core --corner tt --samples 0`)
gives 16.06 kHz and Q 0.743 on the extraction, 16.41 kHz and Q 0.734 on the schematic. The
whole filter at tt, code 9 of the high range, from `signoff sim signoff/pellogfilter.toml
tune --corner tt --samples 0` and `noise --corner tt` (with `--schematic` for the schematic
core):

| netlist of the core | fc (kHz) | Q | output noise (pA rms) | dynamic range (dB) |
|---|---|---|---|---|
| schematic | 16.76 | 0.724 | 377.4 | 51.47 |
| extracted layout | 16.38 | 0.733 | 370.9 | 51.62 |

## Commands

The main job, the function bench at tt (the whole circuit woken by its sequencer):

    make function

The tests, which run the Tcl measurement tests and then the whole sign-off:

    make test

`make` alone synthesises the sequencer and draws the core's layout into build/.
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

`.ci/run` checks these, installs what Debian serves, builds, runs `make test` and ends with
a count of passed and failed steps.

## CI

The `.ci/run` on a clean clone of commit e8e7193, with an empty HOME, took 17 minutes
(1009 s) on 8 cores and ended with 203 passed, 0 failed: SIGNOFF OPEN for pellogfilter, with
every failing row listed in signoff/pending, and SIGNOFF PASS for plf_core (DRC, LVS, the
core's Q over 30 samples, the layout fault). Both circuit faults and the layout fault were
caught. The longest clocked run was wake_low at ss_cold, 10 minutes 26 s against its
12-minute limit. The commit after it removes the wake_low row from signoff/pending, which
that run met at every corner, and changes documents only. Each clocked bench is held to 12
minutes, so a run that slows past that fails rather than stretching CI.

Two things keep them short. The clock's 5 ns edges carry PWL breakpoints where the clock
buffer and the flip-flops switch, so ngspice resolves each edge with short steps and the
default trtol serves the rest of the record. The wake benches solve the awake reference
filter in an operating-point run of its own (benches/wake_reference.sp, run by
benches/wake.tcl), so the clocked transient carries only the filter under test.

## Open items

signoff/pending lists every row not met, with its figure, and every part not built yet.
