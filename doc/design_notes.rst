.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ---------------------------------------------------------------------------

Design notes
============

Each note below records a design failure met while building the column, with
its cause and its fix. Figures come from the schematic, in the block runs
named.

1 Ladder
--------

1.1 Taps too slow at 36 kOhm
    At 36 kOhm the worst tap was still 10.4 mV from its end 160 ns after the
    enable, at tt, with a 1 pF hold capacitor on each tap. The seven hold
    capacitors and the decoupling give a slowest time constant near 43 ns.
    The string was cut to 36 units of 0.58 kOhm (20.9 kOhm), which leaves
    1.43 mV at ss_cold. The ladder then costs about 1.9 pJ per conversion
    instead of the 0.7 pJ of the first energy budget.

2 Column switches
-----------------

2.1 Precharge switch without gate drive
    An nfet_01v8 precharge switch of up to 8 um left 186 mV on the top plate
    after 5 ns at ss_cold, because it has 1.02 V of gate drive against a
    threshold near 0.9 V once the body effect of vpre is added. The switch
    is an nfet_01v8_lvt of 12 um.

2.2 Release injection
    The lvt switch injected -3.4 mV onto the top plate at release at ss_cold,
    over the 2 mV budget. A half-width dummy on inverted pre takes the
    charge back and leaves 0.1 to 0.6 mV.

2.3 Padding capacitor too large
    Cpad sized from a 104 fF estimate of Cpar gave g = 0.8839 once the lvt
    switch and its dummy were added. Cpar was estimated again at 115 fF and
    Cpad set to 83.7 fF, which gives g = 0.88887 at tt.

2.4 Gain far below 8/9 after the input switches were widened
    With the 4/8 um input switches of note 4.8 the column read 8 of 23 codes
    one step low from MAC 6 up, in both tt samples. The top plate rose
    46.5 mV a MAC step instead of 55.6 mV, a gain of 0.744: an ac run of the
    whole column with the comparators in reset gave Ctop = 2.13 pF and a
    parasitic load near 470 fF, about 50 fF of it from each comparator's
    input switches. The switches are now 2 um nfet_01v8_lvt and 2 um
    pfet_01v8_lvt (7.8 kOhm at 0.85 V, ss_cold and 1.62 V, 0.3 ns into an
    input gate), the unit capacitor is 7.8 um square (126.4 fF at tt) and
    Cpad 22.8 fF for the 230 fF of parasitic load that the same ac run then
    gave. The ac run gives Ctop = 2.277 pF and g = 0.888, and the top plate
    lands within 2 mV of its ideal level at every MAC value in the column
    bench at tt. The tap decoupling and the share capacitors of the offset
    and drift benches follow Ctop / 7 (12.6 um square, 325 fF).

3 Bitcell
---------

3.1 Lone bottom plate slow at ss_cold
    With a 4 um driver PMOS a lone plate took 8.1 ns to reach 0.25 % of VREF
    at ss_cold, too close to the 10 ns clock. The driver became 6 um
    (5.8 ns), and 8 um once the unit capacitor grew to 126 fF (note 2.4):
    the lone plate then reaches 0.25 % of VREF 5.4 ns after share rises at
    ss_cold.

4 Calibrated comparator
-----------------------

4.1 Transmission gates with swapped terminals
    The first operating point failed with a singular matrix at the pump
    nodes, and a 900 ns run took 10 min. Every transmission gate had been
    written drain, source, gate, where the kit's order is drain, gate,
    source, body. With the terminals in order the run takes 14 s.

4.2 Unequal input kickback
    The positive input sits behind a transmission gate while the negative
    input first sat directly on the tap, so the input gates' kickback moved
    the positive input by 0.2 V and the negative one hardly at all. That
    gave about 40 mV of systematic offset for calibration to remove. An
    always-on copy of the gate now sits in front of the negative input.

4.3 Pump node moved while floating
    The pump plate could swing while its pump node floated between the move
    switch opening and the park switch closing, which swung the node by a
    supply and turned the move switch back on. The plate and park edges also
    kicked the tap during evaluation. The park now waits for the latch's
    ready flag in calibration, the plate swing is a set-reset latch set after
    the move switches close and reset after the park switches close, and the
    direction is latched only while parked.

4.4 Input offset too large
    A 1.5/0.3 um input pair on a strong tail gave about 15 mV of offset sigma,
    with 40 to 56 mV outliers at tap 7, where the tail emptied the first stage
    in 50 ps and the second stage decided on 1 mV of first-stage difference.
    The pair is 8/0.5 um on a current-limited 0.5/0.5 um tail, which gives
    4.5 mV sigma at tap 1 and 6.6 mV at tap 7 (16 draws, comparator core
    with ideal inputs).

4.5 Trim range one-sided and narrow
    With a width ratio of 0.4, a hold 0.125 V below the tap moved the
    threshold by only 14 mV at tap 1, and a hold more than about 50 mV above
    the tap let the compensation device take the whole tail current. The
    pair runs in moderate inversion on a shared current-limited tail, so the
    one-sided range is about n UT ln(1 + ratio). The ratio is 0.6, which
    gives 21 mV at tap 1 and 30 mV at tap 7. The linear range of the trim is
    narrower than the plan's 50 mV, and the plan's ratio of 0.4 does not
    hold for this tail.

4.6 Compensation gate kickback on the tap
    MC1's gate kick landed on the tap, 1.4 times the kick on the top-plate
    share, which calibration cannot see because both inputs then sit on the
    tap. MC1's gate now sits on a private copy of the tap (an always-on gate
    and 206 fF).

4.7 Fine step too large
    The smallest MIM capacitor (1 um square, 2.6 fF) swung by the supply
    puts 4.7 mV on 1 pF, 2 to 3 mV input-referred. The fine packet is now
    the difference of two plates (1.25 and 1.0 um) swung in opposite
    directions, about 1.3 fF.

4.8 Input switches too small for the input pair
    With minimum transmission gates (0.42 um) in front of the 8 um input
    pair, the column read every code about three steps high at tt while
    calibration still dithered. A single calcomp showed why: the input gates
    are kicked up when the first stage resets, and the minimum gates left
    both inputs 0.3 to 0.4 V above their sources at the next decision.
    Calibration hid it, because both inputs then sit behind equal gates on
    one tap. The gates became 4 um (nfet_01v8_lvt) and 8 um (pfet_01v8_lvt),
    which left the inputs within a few mV of their sources. They were later
    cut to 2 um each, because their capacitance on the top plate cut the gain
    (note 2.4).

4.9 Offset search read half-made decisions
    The search first updated its level 1.5 ns after the comparator clock
    rose. Near the threshold a decision can take longer than that, and the
    search's guard flagged garbled decisions at taps 1 and 7. The update now
    sits 6 ns after the rising edge, after the clock has fallen, while the
    output latch holds the decision.

4.10 Private tap copy moved MC1's gate but not the hold node
    MC1's gate sat on a private copy of the tap behind an always-on gate
    (note 4.6), so it followed the tap while the hold node floated. A tap
    that sits at another level in conversion than in calibration, from its
    kickback or from the ladder's lag, then moves the trim. In the column
    bench at tt (signoff sim, 2026-12-25, sample 1, with the fix below) the
    hold nodes move against their taps by 4 to 25 mV between the last
    calibration clock and the first conversion; with MC1's gate on a copy
    of the tap, all of that would have entered the trims. MC1's gate now sits
    on a 1 pF MIM capacitor matched to the hold capacitor, precharged from
    the tap with it by the same T-switch and then left afloat, so both gates
    carry the same kickback and leakage and the tap's level no longer enters
    the trim.

5 Sequencer
-----------

5.1 Unknown outputs at start-up
    With reset held from time zero, rst_n has no edge, so the flops were
    reset only at the first clock edge and pre was unknown for the first
    high half clock. The bridge turned that into 0.9 V and a false precharge
    pulse. rst_n now enters the clock-gate enables, and the housekeeping gate
    is held open in reset.

5.2 Every flop clocked twice through a bridge band
    With separate low and high thresholds on the input bridge, every clock
    edge passed through an unknown level, and Icarus counted 0 to x and x to
    1 as two rising edges. ready came after 40 clocks instead of 80. The
    input bridge uses one threshold at vdd/2.

5.3 The first weight write was lost
    The column stimulus requested the write of row 0 while the sequencer was
    still asleep (sleep falls three clocks after wake rises), so it was
    ignored. The first request now starts seven clocks after reset.

5.4 Hold capacitors left afloat in sleep
    With MC1's gate on its own 1 pF capacitor (note 4.10) the sleep bench at
    ff_hot read 290 nA, 259 nA of it flowing into vpre. It was charge, not
    leakage: hpre was low in sleep, so the hold capacitors and MC1's gate
    capacitors floated and drained through the pfet halves of their open
    switches in weak inversion. A copy of the sleep deck with these nodes
    saved showed the hold nodes of comparators 4 and 7 still 60 to 85 mV
    above their taps 3.5 us after the clock stopped. The sequencer now holds
    hpre high in reset and sleep, so these capacitors follow their taps to
    vpre with the ladder, and the sleep bench reads 35.6 nA at ff_hot
    (signoff sim, 2026-12-25).

6 Benches
---------

6.1 Column bench far over its time budget
    With a 50 ps time step and reltol of 1e-4 the column bench ran 2.7 min
    per 200 ns of simulated time, about 24 min a run. The step limit is now
    0.5 ns and reltol the default, and a run at tt took 14.5 min, still
    over the 6 min of the plan's CI budget. Note 6.3 put reltol back to 1e-4
    with the 0.5 ns step limit: a column run at tt now takes about 37 min,
    and its time-out is 90 min, because a run at ss_cold takes nearly an
    hour while every core is busy.

6.2 Sleep current read during the discharge
    The first sleep run read 1.10 uA at ff_hot, nearly all of it flowing into
    vpre. It was not leakage. With the ladder off, the seven hold capacitors
    and the tap decoupling discharge from their tap levels to vpre through
    the 20.9 kOhm string, and the bench averaged the current 400 ns to 600 ns
    after the clock stopped, two to three time constants into that
    discharge. A single calcomp in sleep at ff_hot draws 0.23 nA from vdd and
    nothing from its tap. The bench now averages from 3.0 us to 3.5 us after
    the clock stops.

6.3 Decisions scrambled by the integration tolerance
    At the default reltol of 1e-3 a latch that regenerates from a few mV is
    integrated with an error of about 1 mV on nodes that swing by 1.8 V, so
    its decision can come out wrong. One calcomp at tt (sample 1, hold and
    MC1's gate precharged together, no calibration) with its top input
    ramped from -15 to +15 mV about its tap over 120 clocks changed its
    decision 21 times at reltol 1e-3, some of them 20 mV from its threshold.
    At reltol 1e-4 it changed once, at +5.1 mV (block runs on 2026-12-25
    with a scratch deck, not kept; 8 s and 18 s). The drift bench at ff_hot
    on the same design gave 2.3 to 9.8 mV of drift at reltol 1e-3 and 0.03
    to 0.30 mV at 1e-4 (signoff sim, four samples each), so the drift that
    this design shows at 1e-3 comes from the simulation, not from the
    circuit. The earlier misses of the row (5.6 to 11.6 mV, with MC1's gate
    on a copy of the tap) were taken at 1e-3 as well.
    The sign-off configuration sets reltol to 1e-4 for every bench. The
    figures of notes 4.4 to 4.9 were taken at reltol 1e-3 and were not
    taken again.

6.4 Offset search with a memory at tap 4
    Before calibration the search at tap 4 ended between 11.8 and 12.6 mV in
    12 of 16 samples, where mismatch should spread it by several mV, and its
    step searches ran into their end in 10 samples. The bench samples each
    search level onto Ctop / 7 through a transmission gate, which was 1 um
    standard-Vt: 20.5 kOhm at 1.0 V and tt (own operating point), a time
    constant of 6.7 ns against a 5.9 ns sampling window, so each level kept
    part of the one before and the search followed its own history. The
    gate is now 4 um lvt (1.2 kOhm there, 0.4 ns), in the offset and drift
    benches alike.

