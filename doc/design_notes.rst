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

4 Sequencer
-----------

4.1 Unknown outputs at start-up
    With reset held from time zero, rst_n has no edge, so the flops were
    reset only at the first clock edge and pre was unknown for the first
    high half clock. The bridge turned that into 0.9 V and a false precharge
    pulse. rst_n now enters the clock-gate enables, and the housekeeping gate
    is held open in reset.

4.2 Every flop clocked twice through a bridge band
    With separate low and high thresholds on the input bridge, every clock
    edge passed through an unknown level, and Icarus counted 0 to x and x to
    1 as two rising edges. ready came after 40 clocks instead of 80. The
    input bridge uses one threshold at vdd/2.

4.3 The first weight write was lost
    The column stimulus requested the write of row 0 while the sequencer was
    still asleep (sleep falls three clocks after wake rises), so it was
    ignored. The first request now starts seven clocks after reset.

5 Benches
---------

5.1 Column bench far over its time budget
    With a 50 ps time step and reltol of 1e-4 the column bench ran 2.7 min
    per 200 ns of simulated time, about 24 min a run. The step limit is now
    0.5 ns and reltol the default, and a run at tt takes 14.5 min, still
    over the 6 min of the plan's CI budget.

5.2 Sleep current read during the discharge
    The first sleep run read 1.10 uA at ff_hot, nearly all of it flowing into
    vpre. It was not leakage. With the ladder off, the seven hold capacitors
    and the tap decoupling discharge from their tap levels to vpre through
    the 20.9 kOhm string, and the bench averaged the current 400 ns to 600 ns
    after the clock stopped, two to three time constants into that
    discharge. A single calcomp in sleep at ff_hot draws 0.23 nA from vdd and
    nothing from its tap. The bench now averages from 3.0 us to 3.5 us after
    the clock stops.
