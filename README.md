# pellogfilter

pellogfilter is a tunable second-order log-domain low-pass filter IP on SKY130 for a
duty-cycled vibration sensor. It sits between a current-output front end and the ADC's input
mirror, takes about 6 uA, holds fc from -40 to 85 C without trim and wakes from power-down
under control of its own sequencer. It is built by state-space dynamic translinear
synthesis, after "A New Current-Mode Synthesis Method for Dynamic Translinear Filters and
its Applications in Hearing Instruments" (Masmoudi et al., sections 2 and 3): each
capacitor current is a product of currents formed by up-down translinear loops of
subthreshold nfet_01v8, so fc = I/(2 pi C m V_T) and Q = I/I_Q.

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
| plf_core | cells/plf_core.sp | translinear loops, C1 and C2 (16 MIM units each), flipped followers, I2 mirror, park and precharge switches |
| plf_vc | cells/plf_vc.sp | self-cascode reference vr, one follower shift above r |
| plf_bias | cells/plf_bias.sp | iref intake with series switch, fixed biases, flat 400 nA from a PTAT and a CTAT share |
| plf_dac | cells/plf_dac.sp | 5-bit current-steering DAC, I = I_LSB (5 + code), range bit times four, three copies and one for I_Q |
| plf_iq | cells/plf_iq.sp | ratioed mirror, I_Q = 1.67 I |
| plf_inbias | cells/plf_inbias.sp | cascoded 1:1 PMOS mirror of the flat bias into iin |
| plf_outmirror | cells/plf_outmirror.sp | cascoded 1:1 PMOS mirror of I_C1 into iout |
| plf_seq | rtl/plf_seq.sv | wake-up sequencer, synthesised to sky130_fd_sc_hd cells by `make` |
| plf_filter, plf_top | cells/ | parents that only wire the leaves |

## Results

RESULTS_TABLE

## Commands

The main job, the function bench at tt (the whole circuit woken by its sequencer):

    make function

The tests, which run the Tcl measurement tests and then the whole sign-off:

    make test

`make` alone synthesises the sequencer into build/. `make sweep` rewrites
benches/settings.sp from a sweep of fc against code at tt, and `make oplist` lists the
operating point of every device at ss_cold.

## Tools

- signoff, the project's sign-off command. `make test` ends with its verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
  in signoff/pending.
- ngspice 45, Yosys with read_slang, Icarus Verilog, tclsh 8.6 with tcllib, GNU make, and
  the sky130A kit under $PDK_ROOT.

`.ci/run` checks these, installs what Debian serves, builds, runs `make test` and ends with
a count of passed and failed steps.

## Open items

signoff/pending lists every row not met, with its figure, and every part not built yet.
