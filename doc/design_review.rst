.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the column plan and their cover
.. ---------------------------------------------------------------------------

Design review of the column plan
================================

The plan of the column was reviewed twice before design work, by readers who
had no part in it and were given only the specification and the plan. Each
finding below is a failing case worked through by hand, with its fix and the
bench or run that covers it. The second review's cases carry the prefix R2,
and the third review's, made on the column that first converted at tt, the
prefix R3. The fourth review's case R4-4, made on the drawn calcomp, is
taken here with the threshold model; its other cases belong to the compact
calcomp and are not in this table yet. Cases S-1 and S-2 were found by no
review: S-1 by the sleep run at 1.62 V that the locked limits added, S-2 by a
threshold search inside the whole column.
State is *fixed* where the fix is in the design and its row is met in CI,
*documented* where the fix is a rule at a port stated in the datasheet, and
*open* where the fix is in the design but its row is not met or not run yet,
which signoff/pending lists with its reason. The states of the rows up to
R3-9 were taken in the CI run of 80fb95f, with the calcomp's extracted layout
in every bench of the column.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-1
     - Comparator 7 in calibration at tt: with MC1 at VPRE (0.6 V) and the tail
       node 0.3 to 0.75 V high, the compensation pair is off and the pump runs
       to the end of its swing.
     - high
     - MC1's gate sits on the comparator's own tap and the hold capacitor is
       precharged from that tap, so both devices share the input pair's
       gate-source voltage. The trim gain is the width ratio of the pairs.
     - offset bench at taps 1, 4 and 7 with its step figures; rows
       offset_residual and settle_clocks
     - fixed
   * - DR-2
     - Offset bench at tap 7 with the positive input on the whole top plate:
       kickback moves the tap by 18 mV, which calibration never sees, and the
       bench reports 9 to 15 mV of residual offset.
     - high
     - Every single-comparator bench puts the comparator's own share of the top
       plate, Ctop / 7, on the positive input.
     - offset and drift benches; column bench codes at taps 1 and 7
     - fixed
   * - DR-3
     - Drift bench at ff_hot with a 200 fF hold capacitor and minimum-length
       switches: 7.5 mV of threshold drift in 20 us.
     - high
     - Hold capacitor near 1 pF, T-switches with L of at least 0.5 um on the
       hold node, droop budget 0.3 mV.
     - drift bench, row offset_drift at ff_hot
     - fixed
   * - DR-4
     - Energy at tt with 35 ungated flops: 6.5 pJ of clock power alone.
     - high
     - Every register but the phase counter, code, valid and the write request
       is clock-gated during conversion.
     - energy bench; the gate-level sequencer deck is open
     - open
   * - DR-5
     - ss_cold, MAC 14: the bottom-plate PMOS has 1.0 V of gate drive and
       misses 0.25 % settling in one clock.
     - medium
     - Driver well on VREF, sized from the pfet table at ss_cold, precharge
       released on the falling edge of clock 0.
     - column bench at ss_cold and sf_cold
     - fixed
   * - DR-6
     - ss_cold and sf_cold, comparators 2 and 3: transmission gates have a dead
       band near 0.75 to 0.95 V and lag the top plate by 10 to 30 mV.
     - medium
     - Every transmission gate on a signal is sized at 0.85 V, ss_cold and
       1.62 V for a time constant under 0.5 ns.
     - column bench at ss_cold and sf_cold
     - fixed
   * - DR-7
     - Sleep at ff_hot: reset holds nearly 2 V across standard-Vt PMOS, about
       40 um of which exceed the 200 nA row.
     - medium
     - One pfet_01v8_hvt header per calcomp, long bitcell pull-ups.
     - sleep bench, row sleep_current at ff_hot
     - fixed
   * - DR-8
     - A write that clears a row in clock 2 of a conversion moves the floating
       top plate by one MAC step before the decision.
     - medium
     - The sequencer carries out a write in clock 0 of a conversion, or at once
       while the column is not converting.
     - column bench, which writes weights while converting
     - fixed
   * - DR-9
     - CI time: the plan left out samples and the gate-level sequencer, and a
       fault on the column row would cost 60 CPU minutes.
     - medium
     - Energy bench split from the gate-level sequencer deck, planted circuit
       faults aimed at the sleep and noise rows.
     - .ci/run prints each configuration's wall time
     - fixed
   * - R2-1
     - Seven 1 pF hold capacitors on a 60 kOhm ladder give a slowest tap time
       constant near 55 ns, so an 8-clock hold precharge leaves tap 5 about
       180 mV low, which calibration cannot remove in time.
     - high
     - The ladder is 20.9 kOhm and the hold precharge lasts 16 clocks, which
       leaves every tap within 1.5 mV of its end at ss_cold. The offset and
       drift benches load every tap with a calcomp or its 1 pF hold
       capacitor. MC1's gate capacitor is precharged with the hold capacitor
       from the same tap, so a tap that still lags when the precharge ends
       moves neither against the other (Design notes, section 4.10).
     - ladder settling run (block run, tt and ss_cold); offset and drift
       benches; row settle_clocks
     - fixed
   * - R2-2
     - No rule stops the clock in sleep. A running clock costs a flop 2.6 uA,
       and a clock stopped with wake leaves the column awake.
     - medium
     - The user keeps clk running for 8 clocks after wake falls, then stops it
       low, and restarts it at least 2 clocks before wake rises.
     - sleep bench, which follows that sequence
     - documented
   * - R2-3
     - Wake held high for 1 ms: hold droop moves the thresholds by about 15 mV
       while valid still strobes.
     - medium
     - The longest awake time is 20 us, the drift row's window. Wake must then
       go low so that the column recalibrates.
     - drift bench over 20 us
     - documented
   * - R2-4
     - Two one-clock writes during conversion: the first is lost or the second
       overwrites it.
     - medium
     - During conversion a write request is held stable for five clocks, which
       always covers one clock 0.
     - column bench (writes requested in clocks 1, 2 and 3); the sequencer
       bench case is open
     - open
   * - R2-5
     - The offset bench holds the positive input through a stiff source, so
       the plate's own kickback is absorbed and only the tap's is seen.
     - medium
     - The search voltage is sampled onto Ctop / 7 through a transistor switch
       that opens before the comparator clock rises.
     - offset and drift benches
     - fixed
   * - R3-1
     - Kickback differs between conversion and calibration: in conversion the
       floating top plate supplies all of its input gate's charge and the
       ladder most of the tap's, and inp - inn reached -3.5 to -8.6 mV within
       1.25 ns of the comparator clock against under 0.4 mV in calibration.
     - high
     - Each comparator samples its tap onto its own copy of Ctop / 7 with the
       top plate's precharge; in calibration both inputs sit on such copies,
       sampled while the comparator is in reset. The input switches are
       4/4 um, because the kick drops tens of mV across them and their
       mismatch entered the offset (Design notes, sections 4.11 to 4.15).
     - offset bench at every corner, 16 samples (row offset_residual)
     - fixed
   * - R3-2
     - The trim cannot reach the offset at tap 7 at 1.62 V and the pump has no
       bound: the parked pump node shares its whole capacitance with the hold,
       and the step away from the tap vanishes near 0.25 V.
     - high
     - The pump moves the hold and MC1's gate by equal and opposite packets
       around the tap, and the compensation pair is 0.15 of the input pair's
       width, so its trim stays within a factor of two of its centre gain over
       +-0.2 V. The latch's feed devices are lvt, which took the threshold
       spread at tap 7 at 1.62 V, 0 C and slow nfets from about 100 mV sigma
       to 7 mV (Design notes, sections 4.13 and 4.16). The fine step away
       from zero read 2.23 mV of trim at fs_hot, just under half its
       nominal, until the fine plates grew to 1.3 um (section 4.17). The
       drawn pump node adds about 4 fF to the sharing, and the larger fine
       plates are now 1.35 um: the extracted steps read 3.23 to 4.09 mV away
       from zero and at most 8.55 mV towards it (sections 6.14 and 7.15). At
       the crossing ss_cold_lowpass the step away from zero reads 2.94 mV,
       under half the nominal at tt (Crossings, section 5).
     - steps bench at every corner, extracted (rows pump_coarse_step_min and
       _max, pump_fine_step_min and _max, trim_reach printed); offset bench
     - fixed at the five corners; open at one crossing (listed)
   * - R3-3
     - The pump moves outside calibration: the direction latch was
       transparent in conversion and coarse fell while the pump nodes floated.
     - high
     - The direction and coarse latches open only while the pump nodes are
       parked in calibration (Design notes, section 4.12).
     - column bench, codes at every corner; read from the netlist
     - fixed
   * - R3-4
     - The settle figure cannot show convergence: the rule took the first
       decision of the first good window, so every comparator read its first
       calibration clock.
     - medium
     - A comparator has settled at the last decision of the first window from
       which every later window holds two reversals. A pytest case walks one
       way for twelve decisions and then dithers, with a known answer.
     - tests/test_decisions.py; column bench (row settle_clocks)
     - fixed
   * - R3-5
     - The gain follows the MIM corner: 230 fF of MOS and wire capacitance on
       the top plate does not, so MAC 14 moved about 8 mV against tap 7 and
       ff_hot read it as code 6.
     - high
     - Cu is 1.5 times larger (9.6 um square) and Cpad re-trimmed, so the
       non-MIM share of the top plate fell from 10 % to 7 %. MAC 14 now moves
       7.5 mV between tt and ff_hot, under the 8 mV budget but not well under.
       The 4/4 um input switches of R3-1 then added 95 fF, so Cu became
       11.1 um (254.9 fF). The margin read 11.7 mV at ss_cold, where the
       bench had started with the tap copies afloat, which pulled taps 2 and
       3 down for some 16 conversions; the bench now wakes as the column
       does (Design notes, section 2.6). The drawn calcomp adds
       16 fF to the top plate in each comparator, and Cpad is re-trimmed to
       5.6 um, which sets the gain at tt midway between ss_cold and ff_hot:
       the extracted column reads 26.80 mV at tt, 17.83 mV at ss_cold and
       17.82 mV at ff_hot (margin bench, extracted, Design notes,
       section 2.7). The row is met at every corner, at its limit at the two
       MIM corners; more margin needs a smaller non-MIM share of the top
       plate, which the seven comparators' inputs set.
     - margin bench at every corner, extracted (row top_plate_margin)
     - fixed, at the limit
   * - R3-6
     - The write test cannot fail: the rows written while converting had
       x = 0, and the request in clock 3 came after the decision.
     - medium
     - An active row is written to its opposite value with the request
       starting in clock 1, another in clock 2, and the codes of the
       following conversions expect the new weights.
     - column bench (MAC 7 to 8 and 9 to 10 around the writes)
     - fixed
   * - R3-7
     - The references are ideal, while VREF delivers about 2 pC within a
       nanosecond at MAC 16.
     - medium
     - Each reference reaches its port through 10 Ohm with 100 pF at the port,
       stated in the port table, and every bench feeds them so; their energy
       is counted at the ideal sources.
     - every bench (benches/references.inc); energy bench
     - fixed
   * - R3-8
     - The drift bench misses its worst case: droop grows with the trim, and
       the bench ran tap 4 with small trims and no decision changes.
     - medium
     - The drift bench forces hold and bias 0.25 V apart, more than
       calibration leaves for a 25 mV offset, and crosses the threshold in
       every conversion for 20 us.
     - drift bench at ff_hot, 4 samples (row offset_drift)
     - fixed
   * - R3-9
     - Documents: drift and energy called met though the specification sets
       them on the extracted comparator, corner figures from an uncommitted
       design, clock input left out of the energy.
     - low
     - Every figure in the datasheet names its run and netlist; the clock
       input's charge is counted in the energy.
     - README, section 2; energy bench
     - fixed
   * - R4-4
     - The pump step rows bound the steps in mV of trim, while the trim gain
       runs from about 0.06 to 0.24 mV per mV over +-0.2 V, so the
       input-referred fine step is never held to its budget, and a change
       that cut the trim reach below the uncalibrated offset would fail
       nothing, because trim reach was a stretch row.
     - medium
     - The steps bench refers every step to the input by the local
       threshold-per-trim slope that it finds at each end of the trim range,
       and prints the input-referred steps beside the trim figures. The row
       pump_fine_input_step_max holds the largest input-referred fine step to
       2 mV, and trim_reach is binding at 25.8 mV, twice the largest
       uncalibrated offset found at any corner. The drift bench runs a
       second comparator at tap 7 (Design notes, sections 6.19 and 6.20).
       The slope at +0.2 V of trim reaches 0.56 at tap 1, so the fine step
       there is 4.67 mV at the input at tt; four attempts on the comparator
       core did not bring it under 2 mV (sections 4.18 to 4.21).
     - steps bench at every corner, extracted (rows pump_fine_input_step_max
       and trim_reach); drift bench at ff_hot, 4 samples, taps 4 and 7 (row
       offset_drift)
     - open: trim_reach met at every corner (28.6 to 34.8 mV) and the
       drift row met at tap 7 (CI run of e528ef3); pump_fine_input_step_max
       not met (4.30 to 5.55 mV), listed in signoff/pending
   * - S-1
     - Sleep at ff_hot, 1.62 V: the off PMOS ladder enable, gate 20 mV above
       vladder, leaks 324 nA.
     - high
     - A 240 um pfet_01v8_hvt enable, 0.08 nA off.
     - sleep bench, both supplies
     - fixed: 90.1 and 89.7 nA (CI run of f063be5)
   * - S-2
     - Column tap 7, tt: +10.2 mV; kick moves the driven top plate, not the
       copies.
     - high
     - Kick fingers; 1.6 um pair; inputs on own tracks.
     - offset bench; thresholds bench
     - open: column tap 7 5.23 mV; fine step regressed
