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

3 Bitcell
---------

3.1 Lone bottom plate slow at ss_cold
    With a 4 um driver PMOS a lone plate took 8.1 ns to reach 0.25 % of VREF
    at ss_cold, too close to the 10 ns clock. The driver is 6 um (5.8 ns).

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
    one tap. The gates are 4 um (nfet_01v8_lvt) and 8 um (pfet_01v8_lvt),
    which leaves the inputs within a few mV of their sources, and the private
    tap copy's gates are 1 and 2 um.

4.9 Offset search read half-made decisions
    The search first updated its level 1.5 ns after the comparator clock
    rose. Near the threshold a decision can take longer than that, and the
    search's guard flagged garbled decisions at taps 1 and 7. The update now
    sits 6 ns after the rising edge, after the clock has fallen, while the
    output latch holds the decision.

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

6 Benches
---------

6.1 Column bench far over its time budget
    With a 50 ps time step and reltol of 1e-4 the column bench ran 2.7 min
    per 200 ns of simulated time, about 24 min a run. The step limit is now
    0.5 ns and reltol the default, and a run at tt takes 14.5 min, still
    over the 6 min of the plan's CI budget.

6.2 Sleep current read during the discharge
    The first sleep run read 1.10 uA at ff_hot, nearly all of it flowing into
    vpre. It was not leakage. With the ladder off, the seven hold capacitors
    and the tap decoupling discharge from their tap levels to vpre through
    the 20.9 kOhm string, and the bench averaged the current 400 ns to 600 ns
    after the clock stopped, two to three time constants into that
    discharge. A single calcomp in sleep at ff_hot draws 0.23 nA from vdd and
    nothing from its tap. The bench now averages from 3.0 us to 3.5 us after
    the clock stops.
