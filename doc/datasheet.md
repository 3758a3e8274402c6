# pellogfilter datasheet

pellogfilter is a tunable second-order log-domain low-pass filter for SKY130. It sits between
the current-output front end of a duty-cycled vibration sensor and the ADC's input mirror. It
takes a current, filters it and delivers a current. It draws 8.53 uA at tt and the top code
and reaches 51.7 dB of dynamic range at tt (run A under Results). It holds fc from -40 to 85 C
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
  about four. I_Q is 1.71 I, so Q sits near 0.70 and does not move with the code or range.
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

plf_core is drawn in Magic (393 x 408 um, 0.160 mm2). Every other block is a schematic.

## Pins

| pin | direction | description |
|---|---|---|
| vdda | supply | filter supply, 1.62 to 1.98 V |
| vccd | supply | sequencer supply, same rail as vdda, its own pin so that the power-down current excludes the sequencer |
| vss | ground | ground of both |
| iref | input | PTAT reference current, 100 nA at 27 C, sourced into the pin |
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
| reference | 100 nA PTAT at 27 C, 100 MOhm output resistance |
| clock | 1 MHz while awake |
| input source | 10 MOhm in parallel with 1 pF |
| input signal | 200 nA peak on the 400 nA input bias |
| load | the ADC's NMOS input mirror, a diode of W4 L2 |
| precharge | count of 32, and 64 in the low range's wake-up bench |

## Operation

The code and range set fc. The fixed codes below are chosen once from a sweep at tt and used
unchanged at every corner, with no trim.

| setting | range | code | fc at tt, run A (kHz) |
|---|---|---|---|
| 16 kHz | high | 9 | 16.37 |
| 4 kHz | low | 8 | 3.92 |

While wake is low, pd is high and the filter draws a few nA. A rise of wake is synchronised in
two flip-flops. The sequencer then lowers pd, raises pre and loads count into a down-counter.
During pre a metered kick starts the reference line, the bias lines start, C1 and C2 are
precharged from vpre, a copy of vp, and a second copy charges vr to vp's level. At zero
the sequencer lowers pre and raises ready, and the filter settles to its output level. A fall
of wake clears every flip-flop at once, so the filter powers down with the clock stopped.

iout is grounded from power-down until ready, so an ADC that samples earlier reads no
current. The ADC waits for ready all the same: at the fall of pd the grounding switches' edges
pass a spike of about 1 ns, up to 2.3 uA at ff_hot, whose charge cancels to 0.4 fC, and at
ready the opening switch passes -0.6 to -0.8 fC in under 1 ns (function bench, tt, ss_cold and
ff_hot).

## Results

The table holds every row of the specification at every corner, and the runs are listed
under it. A blank cell is a corner that the row does not run, or whose worst figure the run's table does not
split out.

| row | limit | tt | ss_cold | ff_hot | status | run |
|---|---|---|---|---|---|---|
| low range, lowest code (kHz) | at most 2 | 1.142 | 0.916 | 1.491 | met | A, extracted core |
| low range, top code (kHz) | at least 8 | 11.20 | 9.11 | 13.84 | met | A, extracted core |
| high range, lowest code (kHz) | at most 8 | 4.58 | 3.69 | 5.54 | met | A, extracted core |
| high range, top code (kHz) | at least 32 | 40.75 | 33.49 | 47.62 | met | A, extracted core |
| fc at the 16 kHz code, 9 (kHz) | figure | 16.37 | 13.34 | 19.41 | | A, extracted core |
| fc at the 4 kHz code, 8 (kHz) | figure | 3.92 | 3.17 | 4.92 | | A, extracted core |
| Q over the range ends and the fixed codes | 0.6 to 0.85 | 0.683 to 0.788 | 0.620 to 0.732 | 0.714 to 0.824 | met | A, extracted core |
| Q, 30 mismatch samples at tt | 0.6 to 0.85 | 0.631 to 0.829 | | | met | A, extracted core |
| THD, 1 kHz, 200 nA peak (%) | at most 1 | 0.365 | 0.421 | 0.293 | met (stretch 0.5 met) | A, extracted core |
| dynamic range (dB) | at least 50 | 51.65 | 51.94 | 50.92 | met (stretch 54 missed) | A, extracted core |
| output noise, 10 Hz to 2 fc (pA rms) | | 370 | 358 | 402 | | A, extracted core |
| power-down current at 85 C (nA) | at most 100 | 2.19 | 1.40 | 5.71 | met | A, extracted core |
| input bias against 400 nA (%) | at most 5 | 1.56 | 4.26 | 3.40 | met | A, extracted core |
| buffer loading factor, C1 and C2 | at most 1.1 | 1.001, 1.004 | 1.001, 1.008 | 1.000, 1.002 | met | A, extracted core |
| follower peaking, b1, b2 and r (dB) | -1 to 1 | -0.08, 0.79, 0.37 | -0.08, 0.69, 0.35 | -0.08, 0.83, 0.40 | met | A, extracted core |
| core from both extreme capacitor states (%) | at most 1 | 0.57 | 0.30 | 0.31 | met | A, extracted core |
| bias start (us) | at most 33 | no figure | 276.0 | no figure | missed | A, extracted core |
| function, gain at 5 kHz (dB) | -1 to 1 | -0.32 | -0.44 | -0.38 | met | A, extracted core |
| wake-up, high range, code 9 (us) | at most 100 | 74.2 | 67.8 | 56.6 | met | A, extracted core |
| wake-up, low range, code 8 (us) | at most 400 | 270.7 | 244.9 | 240.4 | met | A, extracted core |
| supply current, top code (uA) | at most 10 | 8.53 | | | met | A, extracted core |
| model against transistors, worst fc error of six settings (%) | at most 5 | 0.35 | 0.30 | 0.34 | met | A, model against extracted core |
| logic bench failures | 0 | 0 | | | met | A, RTL with the model |
| flow, setup slack, worse of slow and fast (ns) | at least 0 | 18.10 | | | met | A, routed sequencer |
| flow, hold slack, worse of slow and fast (ns) | at least 0 | 0.106 | | | met | A, routed sequencer |
| flow, routing DRC and antenna violations | 0 | 0 | | | met | A, routed sequencer |

| run | what ran | commit | netlist |
|---|---|---|---|
| A | `.ci/run` on a clean clone, every configuration in signoff/, 2026-12-23, 17 minutes on 8 cores | 5a1f0bb | plf_core extracted from build/gds/plf_core.gds, every other block schematic with estimated wire loads, the sequencer as the kit's standard cells |
| B | `make datasheet`, tune, sweep, noise and wake_high at tt for the plots below, 2026-12-23, 4.6 minutes on 8 cores | 5a1f0bb | as run A |
| C | `make drift`, tt and 1.8 V from -40 to 85 C | 5a1f0bb | every block schematic, plf_core included |
| D | `make crossings`, four crossings | 5a1f0bb | every block schematic, plf_core included |
| E | `make deviation`, ss_cold and 1.62 V | a8b400f | schematic |

Noise is estimated from .noise, since ngspice has no periodic noise analysis. The model row
compares the real-number model with the transistors at the same corner. Run A ended SIGNOFF
OPEN for pellogfilter, with bias_start failing and on the pending list, and SIGNOFF PASS for
plf_core. Run B gives the same figures as run A at tt.

## Real-number model

rtl/plf_filter_model.sv models the filter for the system's verification. It integrates the
state equations in the capacitor currents, with I, fc/I and Q as tables against code for each
range, measured on plf_dac, plf_iq and plf_core alone at the same corner, and holds its loops
for the measured bias start after the fall of pd. The model bench compares its fc with the
transistors' .ac at the four range ends and the two fixed codes (run A).

| corner | worst fc error (%) | limit |
|---|---|---|
| tt | 0.35 | at most 5 |
| ss_cold | 0.30 | at most 5 |
| ff_hot | 0.34 | at most 5 |

## Typical characteristics

The plots come from run B at tt (1.8 V, 27 C) on the extracted core. Each one's title names
its bench.

![fc against code](fc_code.png)

fc against code in both ranges (run B, sweep bench, tt, extracted core). The low range runs
from 1.142 kHz at code 0 to 11.20 kHz at code 31 and the high range from 4.58 to 40.75 kHz.
The dashed segments are the specification's limits at the range ends. The circles are the
fixed codes, 9 in the high range at 16.37 kHz and 8 in the low range at 3.92 kHz.

![Response at the fixed codes](response.png)

Response from iin to iout at the two fixed codes (run B, tune bench, tt, extracted core).
Code 9 of the high range gives fc 16.37 kHz and Q 0.714, and code 8 of the low range 3.92 kHz
and 0.677. The gain at 10 Hz is -0.16 dB and -0.65 dB. Above 100 kHz the response no longer
falls. It stays near -20 dB at the high code and near -33 dB at the low code, and the phase
passes -400 degrees at 400 kHz.

![Wake-up](wake.png)

Wake-up from power-down in the high range at code 9 (run B, wake_high bench, tt, extracted
core). The settled level is the operating point of the awake filter at the same code, solved
in its own run. Wake rises at 5 us. iout overshoots to the band's upper edge and is within 2%
of its settled level of 337.8 nA from 74.2 us after wake, and the record ends 0.19% below it. A spike of a few ns at the fall of pd,
7.25 us, reaches -2.9 uA and is clipped in the upper panel. The step near 40 us is the fall of
pre.

![Output noise](noise.png)

Output noise density at code 9 of the high range, estimated from .noise (run B, noise bench,
tt, extracted core). The output noise is 370 pA rms from 10 Hz to 2 fc (fc 16.37 kHz), which
gives 51.65 dB of dynamic range for the 141 nA rms signal. The density is near 2 pA/sqrt(Hz)
across the band and rises to 20 pA/sqrt(Hz) at 10 Hz from flicker noise.

## Drawn core

![plf_core layout](plf_core_layout.png)

plf_core as drawn by its Magic script at commit ff1c2b6, rendered by `make picture`. Since
then only the precharge switches' far side has moved from vp to the new port vpre. The loop
pairs are common-centroid with dummies, C1 and C2 alternate unit by unit inside a ring of
dummy units, and each follower pair sits in its own deep n-well.

| item | figure |
|---|---|
| area | 393 x 408 um, 0.160 mm2 |
| DRC, Magic full rules and the kit's KLayout deck | no violation (run A) |
| LVS, Magic and netgen | match uniquely, 51 devices and 25 nets once netgen joins parallel units, 15 ports (run A) |
| core Q at code 9, 30 mismatch samples, tt | 0.706 to 0.778 against 0.6 to 0.85 (run A, extracted core) |

## Temperature drift of fc

We ran fc at the two fixed codes from -40 to 85 C at tt and 1.8 V (run C, schematic). The
figures are against 27 C, interpolated between the runs at 10 and 35 C.

| temperature (C) | fc, 16 kHz code (kHz) | drift (%) | fc, 4 kHz code (kHz) | drift (%) |
|---|---|---|---|---|
| -40 | 16.09 | -3.88 | 3.774 | -5.75 |
| -15 | 16.39 | -2.11 | 3.874 | -3.26 |
| 10 | 16.61 | -0.74 | 3.956 | -1.20 |
| 35 | 16.80 | 0.35 | 4.027 | 0.57 |
| 60 | 16.95 | 1.24 | 4.091 | 2.15 |
| 85 | 17.07 | 1.95 | 4.149 | 3.61 |

Across the three sign-off corners, which add process and supply to temperature, fc at the
16 kHz code spans 13.34 to 19.41 kHz (run A).

## Crossed corners

The specification's ranges allow four crossings of the corners. We ran them all once with
tune, thd, noise, the input-bias temperature bench and the bias start (run D).

| figure | ss_cold, low R | ff_hot, high R | ff_hot, 1.62 V | ss_cold, 1.98 V |
|---|---|---|---|---|
| input bias against 400 nA (%), at most 5 | 5.50, missed | 6.14, missed | 2.95 | 3.85 |
| THD (%), at most 1 | 0.38 | 0.31 | 0.33 | 164.5, missed |
| dynamic range (dB), at least 50 | 49.99, missed | 51.92 | 50.78 | 51.77 |
| low range, codes 0 and 31 (kHz) | 1.168, 11.60 | 1.217, 11.36 | 1.472, 13.70 | no figure |
| high range, codes 0 and 31 (kHz) | 4.71, 42.5 | 4.53, 39.5 | 5.47, 47.2 | no figure |
| Q | 0.608 to 0.729 | 0.709 to 0.803 | 0.684 to 0.791 | no figure |
| bias start (us), at most 33 | 230.1, missed | no figure | no figure | 254.5, missed |

At ss_cold and 1.98 V the operating point failed (gmin and source stepping) in the tune and
thd benches, which then started from a wrong state: the tune bench gave no figure, and the thd
transient ran with iin at 0.30 V and a fundamental of 7 nA. The noise bench's operating point
at that crossing was solved and gave 51.77 dB. The bias start, run after the rest with its
post added to the crossings' configuration, misses as at the main corners.
The resistor's corner spread acts on the CTAT share of the input bias alone, which sets its
error at the two resistor crossings.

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

These rows are open, as listed in the project's pending list.

- The crossed corners above, with the input bias at the two resistor crossings, the dynamic
  range at ss_cold with low resistors, and the tune and thd benches at ss_cold and 1.98 V.
- The bias start of this record (276.0 us at ss_cold) is met by the later circuit, with the
  loop diodes on their copies through pre, at 21.3 to 25.2 us at the three corners and 19.2
  to 26.2 us at the crossings, and power-down at -40 C reads 0.22 to 0.32 nA (README, "Bias
  start and power-down"). The results here are not yet rerun on that circuit.
