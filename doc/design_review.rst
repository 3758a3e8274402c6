Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan added three cases, and a review of the first
circuit's CI record added its run time. The table keeps every case that held, with what the
design does about it and the test or run that covers it. Figures quoted here come from the
schematic runs named in the README's results table.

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
       far side at vr, within tens of mV of the capacitor.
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
       clocked bench is held to 12 minutes, so an overrun fails.
     - CI wall time in the README, signoff time limits
   * - Headroom with pfet_01v8 under vdda.
     - blocks ss_cold
     - Every PMOS under vdda is pfet_01v8_lvt. Power-down switches are pfet_01v8 because an
       lvt switch leaks 0.1 uA at ff_hot.
     - make oplist (operating point of every device at ss_cold)
   * - Wake-up residual. Butterworth overshoot and opposite errors on C1 and C2 peak near 13%.
     - margin
     - Precharge holds C1 and C2 at vr during pre.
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
   * - Bias lines slewed by the tuning current. The DAC's sum line carried 3,200 um2 of
       gate at 8 nA, and coupling kicks that rescued tt latched ss_cold.
     - blocks function and wake-up at ss_cold
     - Every copy of I and I_Q is a steering array of units on one DAC line of fixed 400 nA,
       the kicks are gone, and the lines of fixed current start from small units. The copies
       run into vss during pre and into the loops at its fall.
     - bias_start bench and row; function, wake_high and wake_low at every corner
   * - The loop diodes' nodes carry I itself, so a bench that times only the copies would
       not see them.
     - wrong measurement
     - The bias-start bench reads i_r, i_a and i_b as V_GS against their own sources, with
       the copies, I_Q, the input bias and vr. The diodes wait for the core at the low
       range's code 0.
     - bias_start bench; start tests in tests/measure
   * - Tuning span. fc of one code moved -18.6% to +22.6% around tt, so the low range's
       lowest code reached 2.06 kHz at ff_hot and the high range's top code 31.0 kHz at
       ss_cold.
     - blocks two tuning rows
     - N0 is 3, I_LSB is set again, and the fixed codes come from the tt sweep. fc at both
       fixed codes is a figure at every corner.
     - tune at every corner (fc_high_16k_khz, fc_low_4k_khz); make sweep
   * - A second stable state of the core at ss_cold, b1 at vss with I_C1 near 3.7 uA.
     - blocks function at ss_cold
     - Open, it needs the core. The bias side keeps the loops off through pre.
     - core_states bench and row, from C1 low with C2 high and the reverse
