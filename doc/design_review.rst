Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan added three cases, and a review of the first
circuit's CI record added its run time. A third review read the first circuit's record and
the revised plan (findings 13 to 21 of the plan's second review). A fourth review read the
record of the drawn core with runs at corners that CI does not run, and one more reader
checked the plan that answered it (findings 22 to 32). The table keeps every case that held,
with what the design does about it and the test or run that covers it. Figures quoted here
come from the runs named in the README's results table unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Buffer loading. A follower with 0.5 uA in its output branch, loaded by I_C1 or I_C2,
       makes each capacitor act 1.45 times larger and costs a third of fc, with 0.6 to 0.9%
       THD from the signal-dependent part.
     - blocks tuning, Q, THD
     - The buffers are flipped voltage followers with the input device's bulk on its source
       (gain one, no body effect). Their output resistance is tens of ohms, so the loading
       factor is 1.000 to 1.002 at the top code. They are feedback loops, so their
       closed-loop peaking is a row of its own.
     - loading bench (buffer_loading_c1, buffer_loading_c2), stability bench
       (follower_peaking rows), tune and thd rows
   * - PTAT input bias. At -40 C a PTAT bias is 311 nA and 200 nA peak is 64% modulation.
     - blocks THD at ss_cold
     - plf_bias sums a PTAT share and a CTAT share (V_GS over res_high_po) into a flat
       400 nA, without a loop.
     - inbias_temp bench at every corner (row input_bias_flat, 5%), thd at every corner
   * - Input node level. With iin at a loop device's gate the 10 MOhm source takes 44 to
       49 nA and adds 0.18 to 0.32% THD.
     - degrades THD margin
     - Still open. iin sits at the input diode's gate, 0.63 V at tt, and the source takes
       63 nA. A common-gate input that sinks current needs a folded branch of about 1 uA
       with its own noise, so it is not in this cut.
     - thd bench prints iin_dc_mv and shunt_na
   * - Noise budget. Flicker of small gain-path devices, a ratioed input mirror and the hot
       corner break 50 dB.
     - blocks dynamic range
     - 1:1 input and output mirrors of 200 um2 and more, loop devices of 128 um2. The
       measured budget is held by the noise bench, whose listing names the largest
       contributors.
     - noise bench at every corner with the device listing
   * - THD allotment summed to 1.1% at 27 C.
     - blocks THD
     - The loops are exact translinear products and the followers do not load the
       capacitors, so the budget is not spent on loading.
     - thd at every corner
   * - Q mismatch budget left out the separate copies of I.
     - likely blocks Q mismatch rows
     - Every copy of I and the I_Q mirror are cascoded, with PMOS units of 320 to 640 um2
       (pfet_01v8_lvt matches 3.2 times worse than the nfet). Q is centred near 0.73.
     - q_lowest_mismatch and q_highest_mismatch, 30 samples
   * - iref shunted to vss in power-down draws 119 nA at 85 C, and a bench reading vdda
       alone would miss it.
     - wrong measurement, or blocks power-down
     - A series switch opens iref in power-down. The figure counts vdda and iref together.
       The bench reference has 100 MOhm and a clamp.
     - powerdown bench at 85 C, every corner
   * - Codes fixed from the formula. A transistor fc 1.2% low moves the nearest code.
     - wrong measurement
     - benches/settings.sp is written by `make sweep` from a transistor sweep at tt.
     - make sweep, quoted in the README
   * - Leakage at the low range's code 0 at ff_hot, where I is about 8.5 nA.
     - blocks the lowest code and Q at ff_hot
     - Current-steering DAC into a dump node. Capacitor precharge switches are NMOS with the
       far side at vpre, a pre-only copy of vp, within tens of mV of the capacitor.
     - tune at ff_hot
   * - CPU time of clocked runs.
     - costs CI time
     - Clocked runs at most 0.45 ms, with the clock buffered in the sequencer.
     - CI wall time in the README
   * - CI took 33 minutes with clocked runs of 12 to 25 minutes, and on a slower machine of the
       same kind three clocked benches passed their time limits. trtol 0.1 held the step small
       for the whole record, and each wake bench carried its reference filter through the
       transient.
     - costs CI time, and a pass that hangs on the machine's speed
     - The clock's edges carry breakpoints where the flip-flops act, so the default trtol
       serves. The reference filter is solved in an operating-point run of its own. Each
       clocked bench is held to 12 minutes, so an overrun fails. Equal units in parallel are
       one kit instance with m (some 550 devices fewer), and the long benches run the clock
       only while the sequencer acts, then hold it low.
     - CI wall time in the README, signoff time limits
   * - Headroom with pfet_01v8 under vdda.
     - blocks ss_cold
     - Every PMOS under vdda is pfet_01v8_lvt. Power-down switches are pfet_01v8 because an
       lvt switch leaks 0.1 uA at ff_hot.
     - make oplist (operating point of every device at ss_cold)
   * - Wake-up residual. Butterworth overshoot and opposite errors on C1 and C2 peak near 13%.
     - margin
     - Precharge holds C1 and C2 at vpre, a copy of vp's level, during pre.
     - wake_high and wake_low at every corner
   * - Short wake records. A bias tail of 250 us leaves the output 6% off at 400 us, and the
       mean of the record's own tail hides it.
     - wrong measurement
     - The settled level is the operating point of a second, awake plf_filter in the same
       deck at the same corner, code and load. The settling script refuses a record that
       ends outside the band.
     - wake_high, wake_low; settling tests in tests/measure
   * - The input bias rests on an untrimmed resistor, and no figure showed its spread.
     - blocks THD at crossed corners
     - The input bias is a figure with the planned 5% limit at every corner. The crossed
       corners (ss with res_low, ff with res_high) gave 4.99% and 4.67% in a block run.
     - inbias_temp (row input_bias_flat); crossed corners by hand, listed in the README
   * - A node that stops the clock as it lowers wake would leave the filter powered.
     - blocks power-down in use
     - A low wake clears the synchroniser and the state asynchronously, so pd rises and
       ready falls without a clock edge. The release stays synchronised.
     - logic bench (make logic), a case that stops the clock as wake falls
   * - The plan's PMOS up-down followers cannot meet the loading factor within the power
       budget. Loads of 0.6 uA a buffer at 1.2 uA give a factor of 1.5 to 2.
     - blocks tuning and THD
     - Flipped voltage followers, as above. This changes the architecture, so it is listed
       here for the next review.
     - loading and stability benches
   * - Dynamic range 47.0 to 47.3 dB. Of 605 pA rms at tt, 395 came from the reference
       chain: noise on vr is not common to the capacitors, so above fc it reaches I_C1 as
       I_C1 v_r / V_T. The loop devices at I gave most of the rest.
     - blocks dynamic range
     - The reference is made quiet, and the plates stay on vss. plf_vc low-passes vr through
       a replica-biased series device and 20 pF, bypassed during pre, and the precharge
       takes the unfiltered vp. The diodes of I on r, a and b carry 4 I in four times the
       W/L. The followers run at 500 nA with 6 pF of compensation. The plates on r and a
       low-pass on the loop diodes' gates were tried and dropped (failure notes, "Dynamic
       range short of 50 dB").
     - noise bench at every corner with block shares and the device listing, thd at every
       corner, stability bench at both ends of both ranges, make crossings
   * - The whole circuit latched after wake-up at ss_cold. Gate lines of the bias side were
       slewed by the tuning current itself, and the coupling kicks were right at one corner.
     - blocks function and both wake rows at ss_cold
     - Every copy of I and I_Q is a steering array of units on one DAC line of fixed 400 nA,
       the kicks are gone, and the lines of fixed current start from small units. The copies
       run into vss during pre and into the loops at its fall. The line's 13 pF of copy gates
       took 25 us to slew at ss_cold, so during pre a boost branch from plf_bias sinks twice
       the line's current through diode units at the diode's own density. iref alone then
       took 20 us to charge the reference line at ss_cold, so a metered kick sized for about 3 pC
       starts it at the rise of pre, C1 and C2 discharge into vpre rather than vp, and a
       pre-only copy of vp's self-cascode charges vr's 20 pF.
     - bias_start bench (project row bias_start) at every corner, low code 0 and high code
       31; core_states bench from both extreme capacitor states; function and wake at every
       corner
   * - Tuning span. fc of one code moved -18.6% and +22.6% around tt over the corners, and the
       range ends missed at ss_cold and ff_hot.
     - blocks two tuning rows
     - N0 is 3, I_LSB is set again, and the fixed codes come from the tt sweep. fc at both
       fixed codes is a figure at every corner.
     - tune at every corner with fc at both fixed codes; make drift; make crossings
   * - A second stable state of the core at ss_cold, found by the core_states bench from C2
       high: b2 lifted with c2, i_a followed, I2 grew faster than I1, and the I2 mirror held
       c2 up with I_C1 near 3.7 uA.
     - blocks function and wake-up at ss_cold
     - Each side of the I2 mirror sits under a matched limiter, a copy of the followers'
       bias at 20 times its W/L, so I2 cannot pass 5 uA. Below that the limiter is in triode
       and only degenerates the mirror.
     - core_states bench and row, from C1 low with C2 high and the reverse, at every corner
   * - The buffers are NMOS flipped voltage followers, where the specification names balanced
       up-down PMOS source-follower buffers.
     - deviation from the specification
     - Kept, with the block run under "Buffer deviation" below as the evidence, and stated in
       the README. The followers are feedback loops, so their peaking is a locked row.
     - make deviation (once, outside CI); stability bench
   * - CI took 33 minutes, and on a slower machine three clocked benches passed their limits.
     - costs CI time
     - See the CI-time case above. Each clocked bench is held to 12 minutes.
     - CI wall time in the README
   * - Holding r at one rail in power-down fails either way when the plates are on r.
     - blocks power-down or wake-up with the plates on r
     - The plates stay on vss, so r carries no capacitor charge. In power-down the followers'
       shunts are off and the capacitors park at vdda, as in the first circuit, and pre
       shares them with vpre, a copy of vp, not with r or vp.
     - powerdown at every corner; the wake benches print r_lowest_mv, the lowest level of r
       over the record
   * - Presets from fixed-current branches cannot bring up lines that carry I itself.
     - blocks the bias-start rule and wake_low at ss_cold
     - No preset carries I. The copies are steering arrays on a fixed line, and the
       bias-start bench reads i_r, i_a and i_b as V_GS against their own sources, with the
       copies, I_Q, the input bias and vr.
     - bias_start bench; start tests in tests/measure
   * - A model with one slope factor misses 5% at the range ends.
     - wrong measurement
     - The real-number model takes I, fc/I and Q as tables against code for each range, from
       block runs of plf_dac, plf_iq and plf_core alone at the same corner, and is compared
       at the four range ends and the two fixed codes.
     - model bench (model_fc_agreement) at every corner
   * - The clocked runs could not reach the 12-minute cap with trtol 0.1 and the reference
       filter carried through the transient.
     - costs CI time
     - Both costs removed, as in the CI-time case above.
     - CI wall time; signoff time limits
   * - Power-down at cold. i_r, r, b1 and b2 had no driver in power-down, and at -40 C Xc1
       conducted from the output mirror's sleep switch into the b1 follower, 232 nA at
       ss_cold's own -40 C and 3.77 uA at ff, -40 C, 1.98 V.
     - blocks the power-down function at cold
     - i_r, i_a and i_b are tied to vss in plf_dac, b1 and b2 in plf_core, and r by its own
       shunt, whose gate sits at vdda in power-down. No parked node reaches a loop device's
       gate or source.
     - powerdown bench at 85 C (power_down_current) and at each corner's own temperature
       (power_down_current_own_temperature)
   * - Loop diodes not driven during pre, and the copies dipping at its fall.
     - blocks the bias-start row
     - The copies drain into the loop diodes through pre. The devices that write into C1 and
       C2 are steered into the rails during pre, because running from C1 and C2 at vdda they
       dragged the capacitors and vpre far below vpre's level. The dip came from the DAC line
       boost's switch kicking ref, so the boost ends with preset and switches its units by
       their gates.
     - bias_start at both ends of both ranges, core_states, function and wake rows
   * - The diodes' own copies too weak at the low codes.
     - blocks the bias-start row at ss_cold
     - A preset copy of the selected low units, eight times the copy at code 0, while preset
       is high, then the diode's own copy alone. The followers run at some eight times their
       bias while preset is high, so their shunts hold b1, b2 and r from the start.
     - bias_start, low range code 0 at every corner
   * - Replica diodes cannot hold the diodes' voltage.
     - leaves the bias start without a fallback
     - No replica. The diodes keep their copies, and the fallback of steered drains is in
       use, into the rails rather than vpre, which sources some 2 uA.
     - bias_start, core_states, function and wake rows
   * - The sequencer raced in simulation at ff, -40 C, 1.98 V (pre a cycle early and never
       ending), where the clock's inner points covered only the part of each edge in which
       the cells switch at the CI corners, and the function bench there passed its 12 minutes.
     - wrong measurement; blocks function at that corner
     - A breakpoint every tenth of vdd over the whole edge. Every clocked bench counts pre
       and preset in clock cycles and fails with no figure on a miscount. The long benches
       hold the clock low after the active cycles, as plain edges cost most of the time
       there.
     - sequencer benches (sequencer_cycles at counts 0, 1 and 32, sequencer_top_cycles at
       255) at every corner and crossing; function and wake benches at the crossings, ff_cold_high_supply among them
   * - Q with no margin. Q moved with code by up to 15% within one corner (tt, 0.683 to
       0.788), spanned 0.620 to 0.824 over the CI corners and 0.631 to 0.829 over the
       mismatch run.
     - margin of the Q rows
     - The plan blamed the loop devices' density, but wider units made the rise larger. A
       block run of the core alone showed the followers' lag at the top code, and
       operating points of the whole filter showed I_Q/I moving from 1.75 at ff_hot to 1.89
       at ss_cold, because the I_Q units were L12.3 against the copies' L20. The followers
       run at 700 nA with 4.5 pF, and I_Q is built of the copies' own unit with half and
       quarter stacks. The failure notes under "Q rising with code and spread over the
       corners" hold the runs.
     - tune at every corner and crossing (q_min, q_max), the mismatch run, stability
   * - Dynamic range with no margin. 50.92 dB at ff_hot, 49.99 dB at one crossing, and the
       listing left some 280 pA unsplit.
     - margin of the dynamic range row; the stretch
     - The noise bench splits every device's share into flicker and white noise. About four
       fifths of the power is white (shot noise of the loop and product devices), so area
       serves only iref's diode and the input-bias filter. The input-bias filter has 10 pF
       (finding 32) and the followers more current. The 52 dB aim is missed at ff_hot
       (51.67 dB) and at three crossings (50.28 dB at worst), and the rest sits in plf_core's
       own shot noise.
     - noise at every corner and crossing, with the listing; signoff/pending for the aim
   * - The .ac benches lost their operating point at ss, -40 C, 1.98 V (tune no figure, thd
       from a wrong state), while the whole circuit woke correctly there.
     - wrong measurement at a crossing
     - No second DC state: every DC method failed from nothing and ngspice's fallback left
       the gigaohm filter nodes where its ramp put them. tune, thd and noise wake the filter
       first and take the end of that record as the nodeset of their operating point, and
       fail when the core has not settled or the operating point lies away from it.
     - tune, thd and noise at every corner and crossing
   * - The input-bias filter's pole by resistance lets leakage set the bias, and by
       capacitance the gate cannot settle inside pre.
     - blocks the capacitance route without a precharge
     - 10 pF, driven over the first half of pre by a copy of the input diode at four times
       its W/L with a boost of four times the line, and left to the input diode alone for the
       second half. The series device and its replica are standard Vt.
     - inbias_temp, bias_start, thd and noise at every corner
   * - A current into the ADC before ready: +1.5 uA falling over pre after a spike of -3 uA at
       the fall of pd (ff_hot), 0.3 to 0.6 pC in all.
     - integration hazard
     - iout is grounded through pre as well as power-down. What remains is a spike of about
       1 ns whose charge cancels to 0.4 fC, and -0.6 to -0.8 fC as the switch opens at
       ready. The datasheet states both, and that the ADC waits for ready.
     - function and wake benches (iout_before_ready_na, charge_before_ready_fc)
   * - The datasheet left open whether 100 nA enters iref. With 100 nA entering, the supply
       current at tt and the top code exceeds 10 uA.
     - misread supply row
     - The datasheet names the source and states the scaling.
     - none

Buffer deviation
----------------

The specification names balanced up-down PMOS source-follower buffers for the capacitors.
The core uses flipped voltage followers of nfet_01v8 instead, each balanced by an identical
follower on the reference node. We compared the two on the same load in one block run,
outside CI: ``make deviation`` runs the deck runs/pmos_follower.sp through ``signoff sim``
with runs/deviation.toml at ss_cold (ss, 1.62 V, -40 C, high R and C), on the schematic, at
the top code of the high range.

- The PMOS follower is two pfet_01v8_lvt units of W20 L4 (160 um2, as the flipped
  follower's input device) with the bulk on the source in its own n-well and the drain at
  vss. Its 250 nA source copies the core's follower bias. The lvt device is the kinder
  choice for headroom, and pfet_01v8 was not run.
- Both followers carry the core's b1 devices: I_C1 through four units under the diode of
  I on r, the I2 product at 2 I when I_C1 is 4 I, and the I3 diode. I comes from copies of
  plf_bias and plf_dac at the same code. r is held by a source, and so is the capacitor
  node.
- The loading factor is taken in two ways. The capacitor sense is v(c)/v(b) at 10 kHz, the
  ratio of the capacitor's effective value to the ideal. The loading-bench sense is
  1 + abs(Z_b) I_C1/V_T with a test current into b, as the loading bench reads it.
- A PMOS follower puts the loops' sources above the capacitors, so no product device can
  drain into a capacitor, and each capacitor current must come from a mirror output. The
  capacitor then rests at the lowest level at which a sink of four units at 800 nA keeps
  98% of its saturated current (0.107 V).
- The iin level of the PMOS arrangement is that floor, plus the PMOS shift at rest, plus
  the input diode's V_GS as the filter has it (0.552 V).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ss_cold, 1.62 V, schematic)
     - PMOS source follower
     - Flipped follower, block
     - Filter as built
   * - Loading, capacitor sense, I_C1 of 400 nA
     - 2.38
     - 1.011
     -
   * - Loading, capacitor sense, I_C1 of 800 nA
     - 2.16
     - 1.012
     -
   * - Loading, loading-bench sense, 400 nA
     - 1.42
     - 1.009
     - 1.0009 (338 nA)
   * - Loading, loading-bench sense, 800 nA
     - 1.57
     - 1.011
     -
   * - DC shift from capacitor to loops at 400 nA (V)
     - 0.688 up
     - 0.522 down
     - 0.522 down
   * - Change of that shift from 400 to 800 nA (mV)
     - 31
     - 0.2
     -
   * - Gate of the loop diodes, i_r (V)
     - 1.485
     - 0.716
     - 0.716
   * - iin level (V)
     - 1.347
     -
     - 0.700
   * - Current taken by the 10 MOhm source (nA)
     - 135
     -
     - 70
   * - vdda less iin (V)
     - 0.27
     -
     - 0.92
   * - Input bias that plf_inbias delivers at that level (nA)
     - 388.4
     -
     - 390.0

What the run shows:

- The PMOS follower loads the capacitor by 2.2 to 2.4 in the capacitor sense, worse than
  the 1.5 to 2 of the plan, against 1.1 allowed. The loading-bench sense reads 1.42 to 1.57
  for it, because that sense counts the loads' own conductance in parallel with the
  follower, which matters once the follower's output resistance is as high as theirs.
  The factor falls at 800 nA because the follower carries the loop currents and its gm
  rises with them.
- The flipped follower reads 1.009 to 1.012 in the block with its capacitor held, and 1.0009
  in the filter, where the state loop through C1 also holds b1.
- The PMOS shift moves by 31 mV with the state current, which adds a signal-dependent
  error. The flipped follower's shift moves by 0.2 mV, since its shunt device takes the
  load.
- The loops rise to r = 0.80 V, and the gates of their diodes to 1.48 V, 0.14 V under vdda,
  where the DAC's self-cascoded copies must still source I.
- iin rises to 1.35 V, where the 10 MOhm source takes 135 nA of the bias rather than 70 nA.
- The plan expected iin near 1.2 V and no headroom for the input-bias mirror. The run puts
  iin higher, but the mirror does better than the plan said: at 1.35 V it still delivers
  388.4 nA against 390.0 nA at 0.70 V, with 0.27 V left for the signal swing.

The deviation therefore stands for loading, the load-dependent shift and the headroom of
the loop gates and the DAC copies. The input-bias mirror alone would not have ruled the
PMOS follower out at this corner.
