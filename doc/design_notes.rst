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

1.2 Enable switch on in sleep at the low supply
    The sleep bench at ff_hot read 414.5 nA at 1.62 V and 116.9 nA at 1.98 V,
    324.4 nA of the first from vladder (signoff sim on 449631d, extracted
    calcomp). The enable switch was 200 um of pfet_01v8 with its source on
    vladder and its gate at vdd when off. At 1.62 V the gate is only 20 mV
    above the source, and the fast PMOS at 70 C stays in weak inversion. An
    nfet_01v8_lvt of 120 um at the vpre end, driven through an inverter and
    off at -0.6 V of gate-source voltage at every supply, was tried first and
    not kept. With it the string and the taps float up to vladder in sleep,
    and the floating top plate then charges from the taps through each
    comparator's positive input switch, whose pfet gate sits on vdd only 20 mV
    above the tap. The bench read 1246.9 nA at 1.62 V (575.8 nA from vladder)
    and 193.4 nA at 1.98 V (signoff sim on a working copy with that switch,
    extracted calcomp). One calcomp with its tap at 1.6 V drew 0.07 nA at its
    operating point, but 0.24 uA falling to 0.11 uA over 20 us while a 4.6 pF
    top plate charged from 0.6 V to 1.3 V (scratch deck, ff_hot, 1.62 V), so
    the figure is charge that lasts far beyond the bench's window. That switch
    would also have raised tap 7 by 0.85 mV at ss_cold and ff_hot (ladder
    operating point), more than the margin at ff_hot can spare. The margin
    bench was not run with it. The switch therefore stays a PMOS at the
    vladder end and is a pfet_01v8_hvt, which leaks 0.08 nA at ff_hot and
    1.62 V and lets the string fall to vpre in sleep as before. With 26
    fingers of 10 um its lower resistance raised tap 7 by 0.05 mV at ff_hot
    and left a margin of 17.802 mV there (margin bench, signoff sim), so it
    has 24 fingers, 21 Ohm at ss_cold as the standard-Vt switch had. The sleep
    bench then read 98.8 nA at 1.62 V and 116.7 nA at 1.98 V, and the margin
    17.833 mV at ss_cold and 17.863 mV at ff_hot. The column bench at
    ss_cold read no code error and settled in 26 clocks in both samples, and
    the drift bench at ff_hot read 0.085 and 0.003 mV in two samples (signoff
    sim on befda2c, extracted calcomp). With the kick fingers and their pass
    device added since (section 4.22), the CI run of f063be5 read 90.1 nA at
    1.62 V and 89.7 nA at 1.98 V, and every column run there read no code
    error and settled in 26 clocks.

1.3 Taps still moving when the hold precharge ends
    Each tap now carries its comparator's hold and MC1 capacitors and both tap
    copies during the hold precharge, about 3.6 pF with the decoupling,
    against the 1 pF hold of note 1.1. A wake-up from a long sleep, with every
    tap and its loads at vpre, left the taps 30 mV (tap 1) to 105 mV (tap 5)
    below their levels when hpre fell at ss_cold, and taps 4 and 5 were still
    17 mV low 15 clocks into calibration (copy of the sleep deck at ss_cold
    with those nodes set to vpre at time zero, taps saved). The standard-Vt
    and the hvt enable switch gave the same taps within 0.3 mV, so the lag is
    the loading's and not the switch's. The hold and MC1 capacitors are
    precharged together from the same lagging tap, so the lag moves the
    compensation pair's common mode rather than its trim, and calibration then
    follows the tap. A column run at ss_cold (sample 1) from the same start
    read no code error and settled in 26 clocks, and its trims lay within
    4.8 mV of those of the column bench (copy of the column deck, extracted
    calcomp). The column bench itself starts from an operating point with the
    ladder on and opens it for the 66 ns before the wake-up, so its taps were
    up to 75 mV low when hpre fell (the same sleep deck without the initial
    condition, hvt switch of 26 fingers). No other corner or sample was run
    from a long sleep.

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

2.5 Gain moved with the MIM corner
    The margin bench read 16.75 mV at ff_hot and 16.79 mV at ss_cold against
    its 17.8 mV row (signoff sim, schematic). About 235 fF of the top plate
    (comparator inputs, precharge switch and dummy, wires) does not follow
    the MIM corner. With a 7.8 um Cu that was 10 % of the plate, so the gain
    read 0.874 at ff_hot and 0.900 at ss_cold against 0.887 at tt, and the
    MAC 14 level moved 11.5 mV against tap 7. A 9.6 um Cu with Cpad
    re-trimmed brought the move to 7.5 mV and the margin to at least
    19.08 mV at every corner (margin bench, signoff sim). The 4/4 um input
    switches of note 4.15 then added about 95 fF to the top plate (the margin
    bench at tt read a gain of 0.8649 and a margin of 9.0 mV), so Cu is now
    11.1 um square (254.9 fF at tt), the driver 16 um and Cpad 9.3 um square
    (180.1 fF), which keeps the non-MIM share near 7 %. The copies of the
    tap and the benches' top-plate shares follow Ctop / 7 (655 fF).

2.6 Taps pulled low with the holds on the ladder
    With hpre high in the margin bench, each tap carries its comparator's
    hold and MC1 capacitors, and the top plate's swing, coupled through the
    comparator, pulled taps 2 and 3 1.3 to 2.4 mV further down at ss_cold.
    The bench holds hpre low, as in conversion. Even so, taps 2 and 3 sat
    4 to 5 mV below their operating point at the end of clock 1 at ss_cold.
    The bench started converting from an operating point at which the
    copies float, and it left all fourteen at 0.72 to 0.74 V, up to 0.63 V
    from their taps. In conversion a copy is refreshed only while pre is
    high and draws its charge from the 325 fF tap decoupling, so it closed
    about a fifth of its error per conversion: at ss_cold the first
    precharge pulled tap 4 down by 170 mV, and taps 2 and 3 were still 12.5
    and 11.3 mV low at clock 2 of conversions 3 and 5 (margin bench,
    schematic, a copy with the taps saved). With the copies set on their
    taps at time zero the same circuit read 18.46 mV at ss_cold. In the
    column the wake-up's hold precharge and calibration put the copies on
    their taps first, so the bench now wakes with hpre high for 16 clocks,
    as the sequencer does. Two changes of the copies' sampling were tried
    and not kept: both copies sampled whenever the comparator is in reset
    met the row at every corner (18.50 mV at ss_cold) but moved the residual
    offset at tap 7 by about +2 mV, because the negative copy then left its
    tap after the top plate had floated (offset bench, tt and sf_cold); the
    positive copy alone on its tap outside each decision read 16.80 mV.

2.7 Gain lost to the drawn comparators
    With the extracted calcomps the margin bench at tt read a gain of 0.839
    and a margin of -15.3 mV: the cell's wiring on its positive input and on
    the top plate's track added about 37 fF to the top plate in each
    comparator (inp 21.6 fF, top 19.3 fF, signoff extract). The input
    switches now sit next to the core and the top plate runs alone in its
    band, which left 13.3 and 5.5 fF and a gain of 0.8655 (margin bench, tt,
    extracted). Cpad was re-trimmed from 9.3 to 5.55 um square for the
    444 fF of Cpar that this leaves, and the gain read 0.887 with a margin
    of 20.2 mV (margin bench, tt, extracted). The same cell gave 8.6 mV at
    ss_cold (gain 0.897) and 17.7 mV at ff_hot (0.875), because 9.7 % of the
    top plate no longer follows the MIM corner; that bench still started with
    the tap copies afloat (section 2.6). With the bench waking as the column
    does, and the calcomp's gates at 4 um and 2 um (section 7.14), the
    extracted column read 26.76 mV at tt, 17.65 mV at ss_cold (gain 0.8975,
    MAC 14 too close below tap 7) and 18.01 mV at ff_hot (0.8757, MAC 15 too
    close above tap 7). Cpad at 5.6 um square sets the gain at tt midway
    between the two, and the margin reads 26.80 (tt), 17.83 (ss_cold), 17.82
    (ff_hot), 22.52 (sf_cold) and 25.51 mV (fs_hot) (margin bench, every
    corner, extracted). That meets the row at ss_cold and ff_hot by 0.03 mV:
    a trim of Cpad can share the MIM corner's gain spread between the two
    ends but not shrink it. Only a smaller share of MOS and wire capacitance
    on the top plate, most of it the seven comparators' inputs, would.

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

4.11 Kickback seen in conversion but not in calibration
    In conversion the positive input sits on the floating top plate and the
    negative one on its tap, which the ladder partly resupplies during the
    decision, while in calibration both inputs sat on the tap. The offset
    bench at tt (sample 1, tap 1) read inp - inn of -3.5 to -8.6 mV within
    1.25 ns of the comparator clock in conversion and under 0.4 mV in
    calibration, and the residual offset sat at +4.6 to +6.7 mV at tap 1
    (16 samples). Each comparator now samples the tap onto a copy of its own
    share of the top plate (Ctop / 7, now 655 fF) with the top plate's
    precharge phase, and its negative input sits on that copy, so both inputs
    float on equal capacitors through the decision. In calibration both inputs sit on such
    copies (Calibration, input switches).

4.12 Pump moved outside calibration
    In conversion park stays high, so the direction latch was transparent
    and the pump plates followed every decision, about 13 fC into the tap
    0.5 ns after the clock. coarse fell on a rising edge while the pump
    nodes floated. The direction and coarse latches now open only while the
    pump nodes are parked in calibration.

4.13 Trim gain collapsed on one side
    With only the hold node moving, the compensation pair left moderate
    inversion on the side turned down: its gain fell from 1.1 to 0.03 of the
    input pair's over +-0.15 V of hold (frozen first stage, tt), and the
    coarse step read 13 to 22 mV with the hold 30 mV above the tap and
    under 1 mV with it 125 mV below (offset bench, tt, 16 samples). The pump
    now moves the hold node and MC1's gate by equal and opposite packets,
    so the pair's common mode stays on the tap. At 0.3 of the input pair's
    width the pair still outran the input pair beyond +0.1 V of trim, where
    the input pair has no current left to answer with (comparator core with
    ideal inputs, tt: -128 mV at +0.2 V against +43 mV at -0.2 V). At 0.15
    it gives -37 to +24 mV over +-0.2 V at tap 1 and -28 to +22 mV at tap 7.

4.14 Residual offset at tap 4 stays positive
    After calibration the threshold at tap 4 sat at +2.8 to +5.2 mV in four
    samples at tt, where taps 1 and 7 scattered about zero. The copies'
    sampling gates were suspected: they are now 0.84 um with half-size
    dummies on the copy side, driven from the other phase, and a copy moves
    by -0.2 to -0.3 mV when its gate opens (one calcomp in conversion, tt,
    scratch deck). The tap-4 residual stayed: +0.3 to +4.4 mV at tt (four
    samples) and +1.9 to +6.2 mV at sf_cold (eight samples, offset bench),
    so the gates were not its cause. Part of it came from the gate drives of
    the input switches: the negative input's switch and the cal_b inverter
    sat on the awake rail, which droops during each decision, while cal came
    from the supply, so the switches saw a different gate droop in the two
    modes. Both now sit on the supply, which took one sample at sf_cold from
    +5.5 to +3.7 mV at tap 4 (scratch copy of the offset bench, sample 3).
    The rest is not explained.

4.15 Trim acted more strongly in conversion than in calibration
    In calibration the copies stayed on the tap through their sampling gates
    during each decision, while in conversion both inputs float. Floating
    inputs take a kick that grows with the imbalance, so the trim acted about
    1.2 times as strongly in conversion, and the residual offset at tap 7
    followed a fifth of the uncalibrated one with the opposite sign (+19.9
    mV uncalibrated, -4.5 mV after, offset bench, tt). In calibration the
    copies are now sampled only while the comparator is in reset. The kick
    also drops tens of mV across the input switches, so the mismatch of the
    positive input's two switches (top in conversion, copy in calibration)
    entered the offset: one sample read 6.1 mV at tap 4 after calibration
    with 2/2 um switches, 2.6 mV with 4/4 um and 2.3 mV with 8/8 um (scratch
    copies of the offset bench, tt, sample 4). The switches are 4/4 um.

4.16 Latch started after the first stage had emptied
    At 1.62 V, 0 C and slow nfets the comparator core with ideal inputs had
    a threshold spread at tap 7 with a sigma of 94 mV (sf_cold) and 57 mV
    (ss_cold), against 7 mV at tt (8 samples each). Its waveforms showed the
    first stage falling from 1.62 V to 0.6 V within 0.4 ns and the latch's
    sources held below ground until then, so the latch decided on the few mV
    of difference left. Standard-Vt feed devices only conduct once the first
    stage has fallen by their threshold. hvt feeds (111 mV), clears on the
    clock instead of the first-stage nodes (100 mV), weaker clears (91 mV),
    a weaker tail (107 and 115 mV, and tap 1 stopped deciding at L = 3 um)
    and stronger latch keepers (96 mV) did not help. The feeds are now lvt
    (2/0.35 um): sigma 7 mV at sf_cold, 5.6 mV at ss_cold, 6 mV at tt, fs_hot
    and ff_hot, and every threshold within 14 mV.

4.17 Fine step away from zero too small
    With fine plates of 1.25 and 1.0 um the step away from zero read
    2.23 mV of trim at fs_hot (tap 7, +0.19 V of trim), against 5.49 mV
    towards zero, and 2.183 mV at ss_cold_lowpass (steps bench, schematic,
    CI run and crossings run of 93a6fb6). Each pump node sits on the tap
    while parked and joins the hold or bias when the move switches close,
    0.1 V away at 0.2 V of trim. The node carries about 8.4 fF, 6.6 fF of it
    in its two plates, so each fine step pulled the trim back towards zero by
    about 1.6 mV against a packet of 3.9 to 4.2 mV at 1.62 V. Shorter fine
    switches (0.15 um nfet, 0.35 um pfet) took only 0.1 to 1.1 fF off the
    node and read 2.15 mV at fs_hot. The larger fine plates are now 1.3 um,
    which raises the packet difference from 1.28 to 1.56 fF and the nominal
    fine step from 4.6 to about 5.7 mV of trim at 1.8 V. The fine step then
    read 3.08 to 7.35 mV at the five corners and 2.99 to 6.34 mV at
    ss_cold_lowpass, and the residual offset after calibration 0.65 to
    3.05 mV at tt and 0.55 to 2.26 mV at fs_hot (steps and offset benches,
    schematic, 16 samples for the offset).

4.18 Fine step at the input too large at +0.2 V of trim
    The steps bench refers each step to the input by the local
    threshold-per-trim slope. With the 0.5/0.5 um tail the largest fine step
    read 4.67 mV at the input (tap 1, +0.2 V of trim, slope 0.558 on a fine
    step of 8.36 mV of trim), and 2.55 and 2.37 mV at taps 4 and 7 (steps
    bench, tt, extracted, 8.8 min). The thresholds were -65, -47 and -45 mV
    at +0.2 V and +32 to +34 mV at -0.2 V. In the bench, as in conversion,
    one input sits on the tap and the other moves by the threshold, so a
    negative threshold must turn the input device on the moving side down
    towards no current, and on a weakly inverted pair that costs ever more
    voltage. The comparator core with ideal inputs at tap 1 (scratch deck,
    tt, binary search) showed it: with one input moved the thresholds were
    +23.2 mV at -0.2 V and -36.1 mV at +0.2 V of trim, with both inputs
    moved about the tap +27.8 and -27.8 mV. The tail sits in triode at tap 1,
    where the tail node is lowest, so the pair there runs on the least
    current. With a 1/0.5 um tail (edited into a copy of the extracted
    netlist, steps bench, tt, 7.5 min) the worst fine step read 3.02 mV at
    the input (tap 1, slope 0.361), 2.16 mV at tap 4 and 2.00 mV at tap 7,
    and the trim reach 31.9 mV.

4.19 Tail of 2 um
    A 2/0.5 um tail, one finger as high as the input quads' row, raised
    the current again. Drawn and extracted (steps bench, tt, 7.1 min) the
    worst fine step read 2.30 mV at the input (tap 1, slope 0.275), 2.03
    mV at tap 4 and 1.83 mV at tap 7, against 2 mV. The steps in mV of
    trim did not move (coarse 21.4 to 31.4 mV, fine 3.90 to 8.45 mV), and
    the trim reach fell from 32.1 to 30.2 mV (tap 7, -0.2 V). At ss_cold
    the worst fine step read 2.42 mV and the trim reach 26.3 mV (tap 7),
    and at tap 4 the threshold stayed at -49.0 mV over the last coarse
    step (0.200 to 0.159 V of trim), so the bench's slope there read
    0.0015. At ff_hot the worst fine step read 2.27 mV (tap 7) and the
    trim reach 34.0 mV. The stronger tail empties the first stage sooner,
    so the latch decides on less first-stage gain and the cell's own
    offset grows. The thresholds at tap 7 read -48.4 and +30.2 mV at tt,
    and the delay bench decided wrongly at -5 mV at ss_cold (11.6 ns,
    calcomp configuration), against 2.14 ns with the 0.5 um tail in the CI
    run of 80fb95f. The input noise estimate rose from 0.40 to 0.47 mV rms
    (noise bench, tt). The offset bench at tt (two samples) read 0.19 to
    3.06 mV after calibration, against 0.08 to 1.66 mV for the same
    samples with the 0.5 um tail, and up to 4.65 mV before it against 2.44
    mV. The tail stays at 0.5 um, and the row is not met.

4.20 Tail of 4 um
    A 4/0.5 um tail (copy of the extracted netlist, steps bench, tt, 7.5 min)
    read 1.96 mV at tap 1, but 2.03 mV at tap 4 and 1.83 mV at tap 7, where
    the slope at +0.2 V stayed at 0.22 to 0.24 as with 2 um. The trim reach
    fell to 26.5 mV at tap 7 (thresholds -54.7 and +26.5 mV), which leaves no
    margin over the 25.8 mV that the corners need. Beyond about 2 um the tail
    no longer linearizes taps 4 and 7, whose tail already saturates, and the
    cell's own offset grows further (tap 7 centred near -14 mV).

4.21 Narrower input pair
    With the 2 um tail, an input pair of 6/0.5 um and a compensation pair of
    0.9/0.5 um (the same ratio of 0.15) run at a higher current density
    (copy of the extracted netlist, steps bench, tt, 8.3 min). The worst fine
    step read 2.19 mV at tap 1, 1.73 mV at tap 4 and 1.50 mV at tap 7, and
    the trim reach 26.6 mV (tap 7). That reach leaves no margin for the
    corners, and the smaller pair would raise the offset sigma by about 15 %,
    so it was not drawn. The remaining step at tap 1 comes from the fine step towards zero, which
    the pump node's share adds to (8.4 mV of trim against 4.2 mV away from
    zero, section 4.17).

4.22 Offset seen in conversion but not in calibration
    The offset bench sampled each search level onto an isolated share of the
    top plate, so its positive input floated as the comparators' own copies
    of the tap do, and it read 0.35 to 3.21 mV after calibration over the
    corners. Inside the whole column comparator 7 sat at +10.18 mV from its
    tap after calibration, 4 at +5.78 and 1 at +2.88 mV (thresholds bench,
    tt, nominal, extracted). Driven as the column drives the top plate,
    precharged and then lifted by bitcell drivers, the offset bench read the
    same: +9.1 to +10.2 mV at tap 7 at tt and up to +14.7 mV at sf_cold (two
    samples a corner, extracted).

    When clk rises, the tail pulls the input pair's sources down, and each
    input gate draws the charge of its forming channel, about 20 fC at
    tap 7, through its input switch. In calibration both inputs sit on
    copies of the tap, MIM capacitors to ground. In conversion the positive
    input sits on the top plate, whose unit capacitors hang on the bitcells'
    drivers, so the same charge moves it further during the decision, and
    calibration nulls only the copy's answer. A resistor of 100 or 400 Ohm
    in series with the positive copy took tap 7 only from 9.8 to 8.2 and
    7.6 mV (scratch copies of the offset bench, tt, sample 1), so the
    drivers' answer cannot be copied by a passive part.

    The four end fingers of the input quads now carry their input's gate, and
    clk on source and drain. They hold a channel while clk is low and return
    its charge as clk rises, so that the charge drawn through the input
    switches nearly cancels, and it follows the tap level as the input pair's
    does. The input switches went from 4/4 to 2/2 um, because little current
    now crosses them in a decision and the fingers load each input with
    about 19 fF (Calibration, input switches). With both, the offset bench
    read at most 2.02 mV at tt, 2.55 mV at ff_hot and 3.94 mV at sf_cold
    after calibration (two samples a corner, extracted, Sparse), where tap 7
    sits between -3.6 and -3.9 mV: the fingers cancel more than the kick
    there. Fingers of 1.9 um read -3.4 and -4.6 mV at sf_cold, within the
    spread of the samples, so the drawn width stays 2 um.

4.23 Trim reach lost with the kick cancelled
    With the kick fingers the trim reached 23.7 mV at +-0.2 V of trim at tt,
    below the 25.8 mV of its row (steps bench, extracted). The kick on a
    floating input had grown with the first stage's imbalance and lent the
    trim about a fifth of its strength (section 4.15), and the fingers took
    that away. The compensation pair went from 0.15 to 0.2 of the input
    pair's width (1.6 um), which reached 30.2 mV at tt and 29.9 mV at fs_hot.
    The fine step at the input grew with it, to 6.7 mV at tap 1 and +0.2 V of
    trim at tt (signoff/pending, pump_fine_input_step_max). At ss_cold the
    threshold at that end lay at -123 mV with a slope of 1.02 with the
    fingers on clk, and the steps bench's searches were widened to reach 94
    and 71 mV; with the pass device it lies at -148 mV (section 6.32).

4.24 Drift from the kick fingers' pass device
    In the CI run of f063be5 the drift bench read 1.02 mV at ff_hot, sample
    3, past the 1 mV of its row, and 0.028 to 0.259 mV in the other three
    samples, where it had read 0.0035 to 0.058 mV before the kick fingers
    (CI run of a2e72f4). Over the 20 us the hold node drooped only 0.038 mV
    and the trim 0.014 mV, so the threshold moved without its trim. Copies
    of that sample's deck on the calcomp's schematic read 0.846 mV with the
    fingers fed through their pass device and 0.038 mV with kick_clk tied to
    clk through 1 Ohm (hold droop -0.033 and +0.005 mV, ff_hot). The pass
    device's nfet has its gate on the awake rail, so it stops conducting as
    kick_clk nears vdd less its threshold, and kick_clk then floats while
    clk is high at a level that the decisions before it leave; that is the
    likely path by which the threshold follows its history, not traced at
    the node. The same history shows in the first conversion after the hold
    precharge's start and after calibration, 2 to 3 mV from the later ones
    (section 6.30 and the offset bench's warm-up). With the fingers on clk
    itself the offset bench left -6.8 mV after calibration at tap 7 at
    sf_cold over 16 samples, which is why the pass device came in (its
    drawing is in section 7.19), so neither drive meets both rows. A drive that sets kick_clk's
    high level and edge without floating, such as a small inverter from a
    lower rail, has not been tried. The row is met since section 7.20.

4.25 A keeper on kick_clk after the decision
    A weak pfet (w 0.42, l 0.5 um) from vdd to kick_clk, gated by ready_b,
    pulls kick_clk to vdd once the latch has decided, so that it no longer
    floats while clk is high and the decision itself still sees only the
    pass device. Run on the calcomp's schematic (signoff sim --schematic,
    2026-12-28), against the same benches without it:

    - drift, ff_hot, samples 1 to 3: 0.385, 0.007 and 0.061 mV, where sample
      3 had read 0.846 mV on the schematic without the keeper (section
      4.24); hold droop 0.037 to 0.041 mV.
    - offset, sf_cold, 16 samples: residual 3.36 to 7.63 mV, 9 samples past
      5 mV, against 1.61 to 8.94 mV, also 9 past, without the keeper. In both
      the residual at tap 7 is negative in every sample (-2.4 to -7.6 mV with
      the keeper, -1.6 to -8.9 mV without) and at tap 4 mostly negative, so
      at sf_cold the schematic leaves a kick difference that grows with the
      tap whatever holds kick_clk high; the extracted calcomp read at most
      5.43 mV there (CI run of 5a074d8).

    The keeper mends the drift of sample 3 on the schematic and did not
    raise the worst residual, though single samples moved either way; it
    is not drawn: the calcomp's layout, its extraction and the rows at
    every corner were not run with it, so it is not in the circuit. The
    residual's systematic part at tap 7 under slow nfets is the larger
    fault and is not mended by it.

4.26 Offset inside the column at the other corners
    The thresholds bench ran at tt alone, nominal, and read comparator 7
    within 5 mV there. It now runs at the five corners of the locked rows with
    two mismatch samples each, on the column deck's tolerances and step limit
    (reltol 1e-3, trtol 14, 0.1 ns), and each search's first step, the first
    conversion after calibration or after the search before it, moves the
    search but enters no bracket. Run by `make thresholds` (extracted calcomp,
    this revision, 2026-12-29, ten runs of 20 to 23 min on five cores), the
    calibrated thresholds of comparators 7, 4 and 1 less their taps were:

    ==========  ==============  ==============  ==============  ==============  ==============
    Comparator  tt              ss_cold         ff_hot          sf_cold         fs_hot
    ==========  ==============  ==============  ==============  ==============  ==============
    7           +4.04 / +3.20   +4.98 / +4.25   +5.62 / +4.18   +6.06 / +4.87   +3.27 / +2.98
    4           +3.72 / +1.63   +1.65 / +2.52   +3.88 / +2.57   +0.72 / +0.93   +0.65 / -0.69
    1           +1.04 / +1.21   +1.84 / -0.33   +1.21 / +1.92   +0.38 / +1.60   +0.53 / +0.82
    ==========  ==============  ==============  ==============  ==============  ==============

    (mV, samples 1 / 2; brackets 0.03 to 0.09 mV, except at tap 7, where the
    closest high and low steps crossed by 0.78 mV at ss_cold, sample 1, and by
    0.18 to 0.24 mV in three other runs.)

    Comparator 7 sits 2.98 to 6.06 mV above its tap at every corner and misses
    5 mV at ff_hot and sf_cold in sample 1, while the offset bench, whose
    calcomps each have a seventh of the top plate of their own, read at most
    4.36 mV at tap 7 over 80 runs (CI run of ee8f12a). What the whole column
    adds is the shared top plate: in the same clock edge the six other
    comparators decide with 110 to 670 mV of overdrive on it, and at tap 7 all
    six decide high. Where a search's steps crossed, the threshold follows the
    decisions before it (signoff/pending, offset_search_path).

    A first diagnosis was run, on scratch copies of the comparator's schematic
    with ideal capacitors from each input to the opposite first-stage node
    (the input pair's gate-drain overlap is about 2 fF). At ff_hot, nominal,
    the bench read taps 7, 4 and 1 at -3.78, +4.95 and -0.60 mV on the plain
    schematic, -3.31, +1.73 and +2.60 mV with 2 fF, and +6.80, +3.60 and +5.21
    mV with 4 fF (signoff sim --schematic, 2026-12-29), where the extracted
    calcomp's nominal run read +4.77, +2.94 and -0.11 mV. The thresholds do
    not move steadily with the capacitance, and the plain schematic lies 8.5
    mV from the extracted calcomp at tap 7, so the calibrated end point moves
    by more than the Miller kick that was the target.

    A second look saved comparator 7's gate nets in copies of the same runs
    (scratch copy of the bench with four more saved nodes, identical
    thresholds; ff_hot, sf_cold and tt, sample 1). Taken from 0.45 ns before
    the comparator clock's 50 % point and averaged over the last 16
    calibration clocks and over the last six search steps, the difference of
    the two gates moved by -1.5, +1.9 and +3.6 mV at 0, 0.4 and 1.0 ns after
    that point in calibration and by +5.7, +2.7 and -8.7 mV in conversion at
    ff_hot, so conversion less calibration was +7.1, +0.8 and -12.3 mV (+3.2,
    -2.4 and -12.4 at sf_cold; +7.7, +1.9 and -7.1 at tt), which late in the
    decision pulls the positive gate below the negative one, the direction of
    the thresholds' positive shift. At ff_hot the top plate itself moved by
    +17.2, +13.2 and -5.0 mV at those times, while the positive gate behind
    its 2/2 um input switch moved by +72, -14 and -55 mV and the negative gate
    on its copy by +66, -16 and -46 mV; in calibration the two gates moved by
    +64, -6 and -39 and by +65, -8 and -43 mV. Most of each gate's swing lies
    across its own input switch, in both modes. A third run saved the copies
    too (ff_hot and sf_cold, samples 1 and 2, thresholds again identical) and
    split that difference into the sources' part (top plate or positive copy,
    less negative copy) and the input switches' part (each gate less its
    source). At ff_hot, sample 1, the sources' part of conversion less
    calibration was +5.7, -0.8, -8.6 and -9.5 mV at 0, 0.4, 0.8 and 1.0 ns and
    the switches' part +1.5, +1.5, +1.5 and -2.8 mV; at sf_cold, sample 1, the
    sources' part was +0.8, -6.8, -13.7 and -19.7 mV and the switches' part
    +2.3, +4.4, +3.9 and +7.3 mV; ff_hot, sample 2, read as sample 1. The
    copies moved alike in calibration (within 0.3 mV), and in conversion the
    negative copy moved as in calibration (+11.7 to +4.3 mV at ff_hot) while
    the top plate went from +17.2 to -5.0 mV. So the shift comes from the top
    plate's own movement during the decision, which the seven comparators'
    kicks make together and which at tap 7 differs from the one comparator's
    kick that its copy, a seventh of the top plate, reproduces; the input
    switches add little. A mend must therefore keep the top plate's movement
    in the decision away from the comparator at its threshold, or let
    calibration see it; neither is drawn, and the fault is not mended
    (signoff/pending, column_thresholds).

4.27 Three circuit attempts at the offset inside the column
    Three changes of the calcomp were run against section 4.26's fault on
    scratch copies (2026-12-30); none is in the circuit. Figures are of the
    extracted calcomp unless said otherwise, comparators 7, 4 and 1 less
    their taps, samples 1 / 2.

    Attempt 1, input sampling switches. Each input reached its gate through
    a second 2/2 um lvt transmission gate, its pfet gated by clk and its nfet
    by clk after one inverter, and the core ran on clk after two inverters
    (4/2 and 8/4 um), so that both gates floated through every decision in
    both modes and no comparator's kick reached another through the top
    plate. Drawn, it was DRC clean and LVS matched, and the calcomp delay
    bench read 2.35 ns at ss_cold (2.16 ns without). Inside the column
    (thresholds bench): ff_hot +3.07 / +4.35, +2.34 / +3.13, +2.08 / +0.28
    mV; sf_cold +0.35 / +2.38, +4.81 / +6.18, +3.52 / -1.29 mV. Comparator 7
    came within 5 mV, comparator 4 missed at sf_cold, and the offset bench
    read tap 7 at +5.43 / +3.83 mV at ff_hot and +11.94 / +6.83 mV at
    sf_cold. With the sampling switches the trim of sf_cold, sample 1, ran
    to -0.35 V, and 0.2 ns before the decision the gates' difference at the
    threshold was +6.5 mV in conversion against -0.05 mV in calibration,
    while the tail node, which floats in reset, sat at 1.099 V after the 15 ns
    of reset before a search's conversion and at 0.966 V after the 5 ns of a
    calibration clock (offset bench with saved nodes).

    Attempt 2, the tail precharged to the awake rail by a pfet (0.42/0.15 um,
    gate on the core's clock), added to extracted netlists: the delay bench
    read 2.56 ns at ss_cold against 2.5 ns, so it was not drawn. On the
    circuit of 19cbdee the offset bench read -0.35 / +0.67, -0.46 / -0.89,
    +1.89 / +2.26 mV at sf_cold.

    Attempt 3, the tail precharged by an nfet from the awake rail (0.42/0.15
    um, gate on the core's clk_b), so that each decision starts with the tail
    near the supply less a threshold, whatever the length of the reset
    before it. Drawn in the core's pass row with a short clk_b track and
    riser, it was DRC clean and LVS matched, and the delay bench read 2.35
    ns at ss_cold. The offset bench (five corners, two samples) read 1.36 to
    2.98 mV at tt, 3.08 to 3.52 at ff_hot, 2.49 to 3.89 at sf_cold and 2.73
    to 2.75 at fs_hot, and gave no figure at ss_cold, where the search after
    calibration at tap 7 crossed by 1.26 mV. Inside the column (the
    thresholds bench's extracted netlists of 2026-12-29 with the device
    added) it was worse than without: ff_hot +4.86 / +6.44, +5.66 / +5.51,
    -0.99 / +1.03 mV; sf_cold +6.91 / +4.61, +5.78 / +6.80, +0.45 / -0.45 mV.
    The tail's reset level is therefore not what the column adds.

    Attempts 1 and 3 together, with the inputs' coupling of section 7.20
    taken out of the netlist, read ff_hot -0.49 / -1.38, -0.57 / -1.32,
    -2.98 / -1.92 mV and sf_cold -6.52 / -3.25, +1.68 / +0.21, +2.48 / +1.64
    mV inside the column: comparator 7 moved below its tap and missed again
    at sf_cold. What these runs found and mended is the inputs' coupling in
    the drawn channel (section 7.20); the rest of the difference between the
    column and calibration is not traced.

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

5.5 tdo unknown until the first clock edge
    The first cut of the test mode drove tdo from the shift flag and the
    first pass flag alone. With reset held from time zero both flops are
    unknown until the first clock edge, so tdo was x for the first half
    clock, where the tied-low tdo before it had been 0. A comparison of the
    two versions side by side in Icarus, test low, found it as the only
    difference over 200,000 clocks with random decisions, wake, writes and
    resets. rst_n now enters tdo's gate, as it enters the clock-gate enables
    (note 5.1), and the comparison found no difference.

5.6 Hold buffers on rst_n in the flow
    The first run of the stock OpenROAD flow put five delay cells on rst_n
    and still ended 0.44 ns short of hold at the fast corner. The path was the gating check
    that OpenSTA infers where rst_n holds the clk_en latch open: with an
    input delay of 3 ns, rst_n may not change within the low half of the
    clock. Every register's next state equals its reset state until wake has
    passed the synchroniser, so the release of rst_n is harmless at any time.
    The constraints keep its recovery check and leave its hold-type checks
    out. The next run placed no delay cell and met hold by 0.20 ns at the
    fast corner (flow/run.sh on the RTL of this revision).

5.7 Clock tree and port buffers of the stock flow
    With the platform's defaults the routed sequencer held 227 cells: 57
    clkdlybuf4s15_1 port buffers, and 21 clkbuf_8 in the clock tree, nine of
    them delay buffers that balanced the free-running flops against those
    behind the two clock gates. Its netlist in the gate-level deck drew
    8.27 pJ per conversion (7.99 from vdd, 0.28 from the clock input)
    against 2.31 pJ for the synthesised netlist, nearly all of it in the
    clock buffers that switch in every clock. The column's kit buffers
    already drive every port, so the flow now buffers no port, and it builds
    the tree from clkbuf_2 without delay buffers. The routed sequencer then
    held 161 cells with eight clkbuf_2, met setup by 0.75 ns and hold by
    0.22 ns, and drew 2.56 pJ per conversion (2.40 from vdd, 0.16 from the
    clock input). The energy bench uses the synthesised netlist, which
    leaves out the tree and so reads about 0.25 pJ low (copies of the
    gate-level deck from a short substitute of the energy run at tt).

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


6.5 Benches three to four times faster
    The d_cosim sequencer and its bridges make ngspice tighten trtol from 7
    to 1 for the whole circuit, and Sparse 1.3 is the default solver. The
    sign-off configuration now selects KLU and sets xtrtol back to 7, which
    ran the column bench 3.8 times faster with the same codes. KLU has no
    noise analysis, so the noise bench selects Sparse again and gave the
    same 0.472 mV at tt with either setting.

6.6 KLU stopped on a floating pump node
    With the second pump the offset bench at tt stopped at 325 ns with
    "timestep too small" at a pump gate while both switches of a pump node
    were open. The same deck ran through with Sparse, and with KLU once
    rshunt = 1e15 gave every node a 1 fS path to ground. That path moves a
    1 pF hold node by 0.03 mV in 20 us, and hold and bias alike.

6.7 Offset bench sampled the copies during the decision
    The bench's sampling window opened 3 ns after the clock edge, while the
    comparator was still deciding, so each copy of the tap was reconnected
    before the reset kick and kept part of it. The residual offset then read
    +16 to +18 mV at taps 4 and 7 in four samples at tt. The window now
    opens 0.5 ns after the clock falls, as the column's precharge phase
    does, in the offset, step and drift benches.

6.8 Uncalibrated search on a copy that had not settled
    The uncalibrated search ran over clocks 2 to 13 with cal low, as the
    first cut did, so the copies were refreshed only in the sampling window
    and still lagged their taps: tap 7 read -25.0 mV in four samples that
    differed by 0.1 mV. The benches now hold cal high from the start, as the
    sequencer does from wake-up, and the uncalibrated search runs after a
    second hold precharge at the end of the run.

6.9 Settling figure stuck at the first calibration clock
    The rule counted from the first decision of the first good window, and
    a window of eight with two reversals can open with six steps one way, so
    every comparator read its first calibration clock (19). The count now
    ends at the last decision of that window (column bench, tt: 26 and 45
    clocks on the design of that run).

6.10 Write test could not fail
    The rows written while converting had their inputs low, so writing early
    changed no code. Rows 5 and 10 are now written while active, with
    requests starting in clocks 1 and 2 (column bench, tt: codes 3, 4, 4
    and 5 as expected in both samples).

6.11 References were ideal sources
    They now reach the ports through 10 Ohm with 100 pF there. In a copy of
    the column bench at tt, VREF drooped 4.5 mV at most and was within
    1.7 uV at the end of clock 1.

6.12 Clock energy left out
    The energy now counts the charge that the clock source delivers, at vdd,
    because a pulse source returns its stored energy on each falling edge
    and its product of voltage and current reads near zero. It adds about
    0.3 pJ (energy bench, tt).

6.13 Comparisons in nutmeg let
    In a .control let, < and > are read as file redirection (the log says
    "1p: No such file or directory"). The benches use lt and gt there; if
    conditions are not affected.

6.14 Steps bench gave part of each step to the next
    The bench read the trim before each step's clock and in the clock
    after it, and the next step from there. With the drawn cell at 1.62 V the
    pump's plates swing at about the next rising edge, so some 6 % of a step
    landed after the read and was counted in the following step: at ss_cold
    the fine step down at -0.2 V of trim read 0.62 mV at tap 4, which was a
    2.32 mV step less the 1.71 mV tail of the coarse step before it (steps
    bench, ss_cold, extracted, trim read in every clock from a copy of the
    run's deck). Each step is now read from before its clock to two clocks
    later, over the idle clock that follows it.

6.15 Timestep collapse in two column runs
    With the extracted calcomp in every bench, the column run at tt, sample 1,
    stopped at 285.05 ns with "Timestep too small" (6.25e-22 s, cause
    unrecorded) on the rising clock edge of a calibration decision, in the
    CI run of 0d92f5f; the other nine column runs went through. Gear
    integration carried that deck past the stop but took about twice as long
    in every bench (offset bench at tt, 12 min against about 6 on the same
    loaded machine), which the CI time cannot carry. rshunt at 1e13 in the
    column deck carried the tt run through as well, but in the CI run of
    2d58568 the column run at ss_cold, sample 2, stopped the same way at
    860.05 ns, a falling clock edge.

    Cause: both stops sit on an edge of the bench clock, where the timestep
    is cut by eight after each failed Newton solve until it falls below
    ngspice's smallest step, with no node named. Copies of the two stopped
    runs' decks (their run folders' netlists and ngspice settings, including
    the sign-off's compatibility mode, cut to 300 ns and 880 ns, run by hand
    beside each other) gave:

    ========================  ======================  ======================
    setting                   tt, sample 1 (285 ns)   ss_cold, sample 2 (860 ns)
    ========================  ======================  ======================
    as run in CI              stops at 285.05 ns      stops at 860.05 ns
    minbreak = 1e-11 s        stops at 285.05 ns      stops at 860.05 ns
    xmu = 0.45                runs to 300 ns          runs to 880 ns
    method = gear             runs to 300 ns          not run
    ========================  ======================  ======================

    A minimum breakpoint spacing changes nothing, so it is not two
    breakpoints too close together. Gear and a damped trapezoidal rule both
    pass, which points at the trapezoidal rule's undamped ringing of a
    capacitor current at the edge, leaving Newton no consistent solution
    however small the step; no node was traced to show it. (An earlier hand run that seemed to show minbreak passing
    had been run without the sign-off's compatibility mode, so it was
    another simulation; it is withdrawn.)

    Fix: the column deck sets xmu = 0.45, which mixes a little backward Euler
    into each trapezoidal step. Its run time stayed that of the plain rule
    (880 ns at ss_cold in 1150 s against 1123 s to the stop at 860 ns, four
    runs sharing the machine; 300 ns at tt in 230 s, against 278 s with Gear,
    run later with fewer runs beside it). The other benches ran through at
    every corner with the plain rule and keep it, so their figures stand as
    measured. Section 6.16 gives all ten column runs with the damped rule.

6.16 Column runs at every corner with the damped rule
    With xmu = 0.45 and rshunt at 1e13 in the column deck, the ten column runs
    of the locked limits (five corners, samples 1 and 2, extracted calcomp)
    all ran to the end: code_errors 0 and settle_clocks 26 in each (signoff
    sim of the column bench at each corner with --samples 2, ten runs side by
    side, and again in the CI run of 80fb95f). 26 is the earliest count that
    the settle rule allows: every comparator reversed within its first three
    decisions, no comparator made more than five equal decisions in a row in
    its 64 calibration clocks (comparator 4, ss_cold, sample 1), and every
    window of eight held three reversals or more, where fewer than two would
    move the figure (decisions of these runs' column.dat files, read with the
    post script's own functions). A window with fewer than two reversals needs
    a walk of about seven equal decisions, that is an offset of several coarse
    steps or a trim out of reach; the figure did fail that way before the fix
    of design review case R3-2, when comparator 7 never settled in the column
    at sf_cold. At fs_hot, sample 2, the operating point converged only by
    ngspice's transient fallback (gmin and source stepping failed), as in the
    CI runs of 2d58568 and 80fb95f; the other hot-corner runs needed source
    stepping, the cold and tt runs converged with gmin stepping. Sign-off
    notes the fallback; the run's codes and settling are those of the other
    runs. The operating point alone of that run's deck (run by hand with its
    ngspice settings) converged by true gmin stepping with the DC iteration
    limit raised from 100 to 1000, by spice3's fixed gmin ladder (gminsteps =
    100, 8 s) and by source stepping with gmin at 1e-10, while rshunt at 1e9
    left it on the transient fallback. That points at an operating point
    that needs more Newton iterations than the default limit gives, rather
    than at a floating node; only this run was tried. No setting is adopted
    yet, because a changed operating point changes every column run and
    needs a whole CI run to show.

6.17 Where the CI time goes
    The CI run of 1f051d8 took 7176 s, and that of 80fb95f 6285 s, against the
    30 minutes that the specification aims at and the 120-minute limit. In the
    latter the ten column runs took 25 to 31 min each and the 80 offset runs
    3.2 to 4.9 min each with every core busy, and the energy run (22 min)
    started only once every offset run had started; alone, an offset run takes
    3.2 to 4 min (67 % of its analysis time in the devices' model evaluation),
    so eight runs side by side give about 4.5 times the throughput of one. In
    the offset bench, calibration clocks take about 300 accepted time points
    each against 160 outside calibration: a comparator tied to its own
    threshold regenerates for about 2.5 ns at tt, which the solver follows in
    20 to 30 ps steps. Every MOSFET of the kit's models brings three internal
    body nodes (rbodymod = 1), 1851 of the 2229 unknowns of that bench.

    The step is not a setting to trade for time. Copies of the offset run at
    tt, sample 1 (its run folder's netlist and ngspice settings, run by hand)
    gave these thresholds, before and after calibration, in mV:

    ===========  ======  ===============  ===============  ===============
    setting      points  tap 1            tap 4            tap 7
    ===========  ======  ===============  ===============  ===============
    as in CI     24950   2.195 / 1.060    -0.115 / -0.195  -1.264 / -0.459
    reltol 1e-5  57462   2.201 / 1.051    -0.132 / -0.207  -1.183 / -0.484
    reltol 1e-3  11066   0.927 / 2.802    -3.917 / -2.566  -2.095 / -0.306
    xmu 0.45     24822   2.221 / 1.064    -0.097 / -0.180  -1.185 / -0.507
    ===========  ======  ===============  ===============  ===============

    At reltol 1e-4 the thresholds agree with a ten times tighter run within
    0.09 mV, at 1e-3 they move by up to 3.8 mV, so reltol stays at 1e-4. The
    damped rule of section 6.15 moves them by 0.09 mV at most, with the same
    number of time points. ngspice's device bypass (bypass = 1, which skips
    the model evaluation of a device whose terminal voltages have not moved)
    ran the same copy in 211 s against 241 s for the plain run beside it,
    with thresholds within 0.05 mV; it is not adopted yet, because every
    bench's figures would have to be taken again in a whole CI run.

    The sleep bench now allows steps of up to 5 ns (0.5 ns before): asleep
    nothing in the column moves faster than its capacitors' discharge. It
    kept 9673 time points and gave 116.91 nA at ff_hot, as the 116.9 nA of
    the 0.5 ns limit (signoff sim, extracted calcomp). The planted ladder
    fault reruns this bench at the end of the run.

6.18 Reset test missed the test shift
    The reset test asserts rst_n in each state of a running sequencer. The
    reset meant for the shift of the pass flags was placed 82 clocks after
    the previous reset ended, which left out the two synchroniser clocks and
    the clock in which sleep falls, so it landed in the last calibration
    clock and the shift was never reset. The reset is now placed 84 clocks
    after, and each reset first reads the state from the outputs (for the
    shift: sleep, cal and ready low) and, when it is not there, leaves out
    the figure line, so the run fails.

6.19 Drift bench stopped with a second comparator
    With the comparator at tap 7 added to the drift bench beside the one at
    tap 4, every run stopped in its first clocks with "Timestep too small"
    (ff_hot, samples 1 and 2, at 8.9 ns, node xcomp4.xtrim_hpre_b, after
    about 27 minutes of retries each). Copies of the run's deck cut to 60 ns
    (run by hand with the run folder's netlist and settings) stopped the
    same way at tt within 0.2 to 3 ns, with bypass 0 or 1, with xmu = 0.45,
    with Gear, with spice3 gmin stepping, with the output latches set by .ic
    and with the search sources started off the threshold. Either comparator
    alone ran through at ff_hot. The stop went away only when the bench clock
    came from a pulse source instead of the behavioural source that selected
    between the fast and the slow clock (`v(conv) > 0.5 ? v(slow) :
    v(fast)`, and also `v(fast)` alone). The cause is taken to be the
    behavioural source's output, which carries no breakpoints of its own,
    driving two clock inputs through 500 Ohm; this was not traced further.

    Fix: the bench clock is three stacked pulse sources with counted pulses
    (ngspice's eighth pulse parameter): every clock over clocks 0 to 33, one
    in four over clocks 34 to 2034, every clock over 2036 to 2048, the same
    edges as before. With that clock both comparators ran through, but two
    latches regenerating at one edge still cost the solver far more than
    one. Copies of the deck at tt, by hand on the loaded machine, took 143 s
    for the first 400 ns with both comparators against 33 s with one, and a
    whole run with both deciding together had not finished after 45 minutes
    (about five times the 9 minutes of the bench with one comparator in CI).
    With a clock of its own for each comparator, deciding in alternate
    clocks of conversion (tap 4 in clocks 34, 38, ... 2034, tap 7 in 36, 40,
    ... 2032), the first 1200 ns took 200 s against 65 s with one
    comparator, and whole runs at ff_hot (signoff sim, samples 1 and 2, two
    runs side by side on a machine with four to eight runs in all) took 43
    minutes each. They gave, in mV:

    ======  ==============  ==============  ==================
    sample  tap             hold droop      threshold change
    ======  ==============  ==============  ==================
    1       4               0.144           0.115
    1       7               0.057           0.0045
    2       4               -0.13           0.0037
    2       7               -0.21           0.0034
    ======  ==============  ==============  ==================

    Four such runs would add more than an hour of CPU time to CI, which its
    time cannot carry. The bench in CI therefore holds the comparator at tap
    7 alone, with the counted pulse trains, and tap 4 stands on the runs
    above and on the CI run of 80fb95f (0.003 to 0.551 mV over four samples);
    signoff/pending lists it.

6.20 Pump steps referred to the input
    The steps bench read the pump steps only in mV of trim. It now takes one
    more coarse step towards zero at each end of the +-0.2 V trim and
    searches the threshold again from the first answer, and the two
    thresholds give the local threshold-per-trim slope that refers each step
    at that end to the input. At tt (signoff sim, extracted calcomp) the
    slope at +0.2 V is 0.558 at tap 1, 0.302 at tap 4 and 0.283 at tap 7,
    and at -0.2 V 0.15 to 0.18. The fine step towards zero at tap 1 and +0.2
    V (8.36 mV of trim) is then 4.67 mV at the input, against the 2 mV of
    the threshold-error budget, and the largest coarse step 17.1 mV against
    8 mV. A copy of the run with the trim forced to +-0.1 V (by hand, same
    netlist) gave slopes of 0.22 to 0.24 and 0.16, fine steps of at most
    1.75 mV and coarse steps of 3.75 to 6.8 mV at the input, and thresholds
    of -20.7 and +16.7 mV at tap 1. The threshold-per-trim curve is therefore
    nearly linear within +-0.1 V and steepens sharply towards +0.2 V, where
    the threshold lies 45 to 65 mV below the tap. The row
    pump_fine_input_step_max holds the largest fine step at the input over
    the whole +-0.2 V to 2 mV and is not met (signoff/pending).

6.21 Gate-level sequencer deck over its time budget
    The first run of the gate-level sequencer deck under the energy run's
    model header was stopped after 13 minutes without an end, against a
    budget of 10. The 147 cells hold about 2500 transistors, and with the
    three body nodes of each the deck has 11283 unknowns, more than the
    offset bench. Copies of the first 100 ns ran in 66.7 s at the header's
    reltol of 1e-4, 56.1 s with device bypass, 39.8 s at reltol 1e-3 and
    35.5 s with both, and the energy drawn from 20 to 100 ns read 5.840,
    5.846, 5.752 and 5.927 pJ. The deck now sets reltol 1e-3 and bypass for
    itself and saves only the supply and clock currents. A whole run took
    9.1 min beside other simulations on a short substitute of an energy run,
    and 9.5 min after the energy run at tt, close to the budget.

6.22 Trim gain of the frozen first stage too low
    The threshold model first took its trim function (threshold against hold
    less bias) from the comparator core frozen at mid-integration, as the
    noise bench freezes it. Its slope at the null trims, 0.109 to 0.125 mV
    per mV of trim, fell short of the 0.152 to 0.183 that the two threshold
    searches in conversion gave, at zero and at the null trim (model bench,
    tt, sample 1). A frozen stage cannot show the decision's kick, which
    grows with the imbalance that the trim sets. The model now scales the
    frozen stage's function by one factor per sample, fitted to both
    searches at the three taps: 1.45 and 1.41 at tt (samples 1 and 2).

6.23 Model stopped at the other end of the dither
    The noiseless loop of the model, run from zero trim with the pump steps
    measured at +-0.15 V of trim, gave 1.10, 0.81 and 1.38 mV after
    calibration at taps 1, 4 and 7, where the transistors read 1.09, -0.07
    and -0.31 mV (model bench, tt, sample 1). At taps 4 and 7 the model
    stopped at the lower trim of its final dither and the transistors at the
    upper one. In the fine phase the transistors dither between two trims
    about 6 mV apart, which drift towards zero trim by about 0.12 mV per pair
    of steps because a step towards zero is larger than one away from it. A
    double decision moves the pair back once its inner trim crosses the
    null. Which end the last decision leaves depends on a few tenths of a mV
    of step over 48 clocks, which no block run fixes, and the mean of 1000
    runs of the loop with the estimated input noise (0.44, 0.73 and 1.04 mV)
    sat no closer. The model now gives the threshold at the centre of its
    final dither and prints both ends. The transistors' one result then lies
    within about one fine step (0.8 to 1.3 mV input-referred at tt) of it:
    0.42 to 1.90 mV over the eight samples at tt. The worst, tap 7 of sample
    7, read 1.68 mV on the transistors, 1.38 mV above the upper end of the
    model's dither, which is not explained yet.

6.24 Model bench over its time budget
    The model bench took 13.4 to 18.6 min per sample at tt (eight samples,
    two at a time, beside other runs on the machine): 483 to 611 s for the
    calibration transient, 303 to 490 s for the block runs and 12 to 17 s
    for the frozen stage and the leakage. An offset run without mismatch
    took 633 s on the same machine that hour, against 3.2 to 4.9 min in the
    CI run of 80fb95f, so the bench costs about 1.4 offset runs, roughly 5
    to 7 min in CI against the 5 min of its budget. The calibration
    transient is the offset bench's sequence, whose 64 calibration clocks
    take about 300 time points each. The block runs were cut from 72 to 55
    clocks (searches of 9 clocks, steps at two trims, which the four
    steps' straight lines allow: at tt sample 1 every step at zero trim lay
    within 0.05 mV of the line through +-0.15 V), from 15656 to 12197 time
    points.

6.25 Forced trim read off its value at ss_cold
    The model bench checks that the trim search's forced trim holds, and its
    first block runs at ss_cold stopped with the trim 0.85 to 1.17 mV off
    its value, read 0.2 ns before a clock edge (two samples). At ss_cold the
    pump's packet lands near the next edge, and the 2 mS force takes it back
    within a nanosecond. The check's limit is now 2.5 mV of trim, about
    0.4 mV at the input, which still catches a force that does not hold.

6.26 Device bypass not adopted
    ngspice's device bypass (bypass = 1, which skips the model evaluation of
    a device whose terminal voltages have not moved) ran in every bench of
    the CI run of efe13ef. Side by side on one loaded machine, copies of one
    run folder's deck with bypass 0 and 1 took 13 min 19 s and 12 min 47 s
    for the offset bench at tt, sample 1 (residual 1.060 and 1.102 mV,
    uncalibrated 2.195 mV in both), and 160 s and 171 s for the flip bench
    at tt (one decision change in both). The sleep bench of that CI run read
    92.9 nA at ff_hot, against 116.9 nA in the CI run of 80fb95f; a copy of
    its deck with bypass 0 (by hand, same netlist) read 116.91 nA. In sleep
    nearly every node moves too slowly to pass bypass's test, so device
    currents are not evaluated again while the column leaks, and the figure
    falls by a fifth. Bypass is therefore not used: it moved a row, and it
    saved 4 % at most. The drift bench, which also measures leakage, ran
    with bypass in that CI run and was not run again without it.

6.27 Run time on a slower machine
    On the machine of this revision an offset run at tt (sample 1) took
    7.3 min with two other runs beside it, against 3.2 to 4 min alone in
    the CI run of 80fb95f, and its time per Newton iteration rose by half
    again with seven runs beside it. A copy of its deck with ngspice's
    accounting kept 24950 time points and rejected 7369, in 122165
    iterations, 72 % of its time in the device load. An iteration limit of
    30 or 100 per time point left every count as it was, so the rejected
    points fail the truncation test, not Newton. At reltol 2e-4 and 3e-4
    the same copy kept 19617 and 17313 points and its thresholds moved by
    up to 0.24 mV, but the flip bench then changed its decision three times
    at both settings (3.1 to 3.6 mV, tt), against once at 1e-4 and at
    1.5e-4, so reltol stays at 1e-4. Window pulses held to the search clocks
    saved 3.4 % of the points and were not kept.

    Device bypass is now set for every bench and turned off again in the
    sleep, drift and margin benches. With bypass the sleep deck's own setting
    read 116.91 nA at ff_hot, as without it. In the copy of the offset run
    bypass moved no threshold by more than 0.05 mV. In the margin bench it
    moved the smallest margin at ff_hot from 17.816 to 17.796 mV, across the
    row's 17.8 mV (CI run of e528ef3, and a copy of its ff_hot deck with
    bypass 0), so that bench evaluates every device.

6.28 Residual offset at tap 4 follows the search's first stride at sf_cold
    The CI run of e528ef3 took the offset bench's search after calibration
    from 8 mV in nine clocks instead of 32 mV in twelve, to shorten every
    run by 3 %. At tt the two searches agreed within 0.04 mV (two samples,
    signoff sim), but at sf_cold tap 4 read 7.15 to 7.34 mV after
    calibration in four of 16 samples, and the row failed at 7.34 mV
    (sample 6). Copies of the run folders of samples 4 and 6 gave the same
    with bypass off (7.16 and 7.33 mV), and with bypass on and the search
    from 32 mV 3.05 and 3.21 mV, as the CI run of 80fb95f gave at sf_cold (3.21 mV at most).
    The threshold that a search finds there therefore depends by about
    4 mV on the levels and decisions that came before it, far more than the
    sampling switch's settling can leave (about 2 % of a step). The bench
    is back to the search from 32 mV, with which the row was verified at
    every corner, and with bypass it read 0.91 to 3.21 mV at sf_cold over
    the 16 samples (signoff sim). The cause, in the comparator or in the bench, was not
    found, and the residual offset is not shown to hold 5 mV after every
    decision history at sf_cold (signoff/pending, offset_search_path).

6.29 Run time set by the calcomp's devices and time points
    The CI run of a2e72f4 took 211 minutes on this machine, past CI's 120.
    Copies of run folders of the CI run of e528ef3, run by hand, show where
    a run's time goes here. The flip deck (tt, one calcomp) with the
    sign-off's own .spiceinit took 61 s alone, and eight copies side by side
    took 56 to 72 s each, so concurrent runs do not slow each other much on
    this machine.

    The .spiceinit reads the kit in HSPICE compatibility mode
    (ngbehavior = hsa). Without the .spiceinit the flip copy took 46 s, 27 s
    of it in device load against 37 s with it, and a copy with that one line
    alone took 63 s against 54 s for a copy with every other line (side by
    side). Without the .spiceinit an offset copy also read other thresholds
    (tap 1 at 4.01 mV before calibration, against 2.20 mV in its CI run), so
    the file stays as the sign-off writes it.

    Newton's tolerance is not what costs. In copies without the .spiceinit,
    reltol 1e-3 with trtol 0.7, which keeps the truncation tolerance of
    reltol 1e-4 and trtol 7, took the flip deck 80,460 iterations against
    85,530 in the same 24,430 time points, with one decision change, and the
    offset deck 113,851 against 119,317 in 31,553 against 31,583 points,
    with thresholds within 0.04 mV. reltol 3e-4 with trtol 2.33 took 83,786
    and 116,732 iterations in 24,322 and 31,589 points.

    The time points are set by the circuit. A copy of the offset run to
    300 ns kept 165 points a clock in the hold precharge and 293 to 331 in
    calibration: about 136 in the first 3.5 ns after the rising edge, where
    three comparators at their thresholds regenerate, and 134 in the 2.5 ns
    after the falling edge, where they reset, the pump sequence runs and the
    sampling switches close. Every point evaluates each calcomp's 197
    transistors, the 64 calibration clocks and the locked samples fix the
    number of runs and clocks, and none of the settings above moved the
    points, so a run's cost falls only with fewer transistors or fewer
    events in the calcomp.

6.30 Comparator thresholds inside the column
    The offset bench samples each comparator's positive input onto its own
    Ctop / 7 through a transmission gate, which the column never does. The
    thresholds bench therefore searches comparators 7, 4 and 1 after
    calibration inside the whole column, with a 302 fF plate on the top net
    stepped with share. At tt (nominal, extracted calcomp, signoff sim) it
    read +10.18, +5.78 and +2.88 mV at taps 7, 4 and 1, each within a
    bracket of 0.04 to 0.08 mV, so tap 7 is twice the 5 mV of the residual
    offset row. Calibration nulls the threshold with both inputs on copies
    of the tap, but in conversion the positive input is the shared top
    plate, which all seven comparators load and kick at once (top plate
    less tap 7 falls by about 40 mV while the comparator clock is high).
    Section 4.22 gives the cause and the kick fingers. With them on clk,
    before their pass device, the same bench read +0.11, +2.65 and +3.42 mV
    (tt, nominal, extracted), and with the pass device (`make thresholds` on
    the circuits of f063be5) +0.41, +3.31 and +3.06 mV at taps 1, 4 and 7.
    Tap 7's search there crossed by 1.90 mV: its first step, the first
    conversion after calibration, decided high at +2.11 mV, and the eleven
    after it put the threshold between +4.01 and +4.08 mV, the same 2 mV
    that the offset bench's first conversion after calibration shows
    (signoff/pending, offset_search_path). Its row is judged by `make
    thresholds` outside CI (Sign-off configuration, thresholds in the
    column), at every corner since section 4.26.

    The column's comparator clock takes 0.25 ns from 10 % to 50 % of the
    supply, and the top plate already moves within that time. Read 0.2 ns
    before the 50 % point, the same run gave 10.35, 5.90 and 2.96 mV, so
    the bench reads the top plate 0.2 ns before the clock leaves 10 %.

6.31 Offset runs on KLU, and back on Sparse
    The calcomp's benches had run on Sparse since KLU stopped them with the
    kick fingers drawn (section 7.18), and the offset runs then took about 7.5
    minutes each at tt with every core busy (16 runs, signoff sim), 80 of
    them in CI. Copies of the offset run of tt, sample 1 (circuits of
    f063be5, extracted calcomp, with the sign-off's own .spiceinit) gave the
    following. The Sparse copy and the KLU copy with rshunt ran side by side
    with nothing else on the machine; the others ran beside four to six
    other runs, so their time points compare better than their times.

    =============================  ======  ===========  ======================
    Solver settings                Time    Time points  After calibration,
                                                        taps 1, 4, 7 (mV)
    =============================  ======  ===========  ======================
    Sparse (as before)             340 s   28,940       0.255, 2.306, 1.766
    KLU                            --      --           stopped at 231 ns
    KLU, rshunt 1e13               218 s   28,975       0.256, 2.306, 1.766
    KLU, rshunt 1e13, no xmu       213 s   29,060       0.255, 2.316, 1.776
    KLU, rshunt 1e13, trtol 14     195 s   22,965       0.260, 2.318, 2.531
    KLU, rshunt 1e13, trtol 30     171 s   16,915       -0.140, 2.704, -2.710
    =============================  ======  ===========  ======================

    The time went to device load (199 against 144 s) and to factoring (91
    against 35 s). The thresholds before calibration moved more (tap 7
    -4.50 mV on Sparse, -7.44 mV on KLU), because that search runs during
    the hold precharge, while hold, bias and the copies are still being
    drawn to their taps. A looser truncation tolerance moved the dither's
    end point at tap 7 by 0.8 and 4.5 mV, so trtol stays at 7, and xmu
    stays, since it costs no time points.

    On KLU the operating point of sf_cold, sample 1 ended with vpre at 0.576
    V, vref at 0.982 V and every tap within 46 mV of vpre, after dynamic gmin
    stepping failed and true gmin stepping completed; the search before
    calibration then decided high at every step at tap 7 and voided the run.
    Sparse found the references and taps at their levels from the same
    deck, and so did KLU with node sets on vpre, vref and vladder at their
    levels. Ten runs (5 corners, samples 1 and 2, signoff sim) then ran
    through on KLU. In the CI run of f063be5, with the node sets, the same
    wrong operating point (vpre at 0.576 to 0.578 V) came back in 8 of the 80
    runs (tt samples 7 and 15, ss_cold 6 and 13, sf_cold 8 and 16, fs_hot 12
    and 14), each of which voided its search before calibration and so the
    residual row, while their thresholds after calibration lay within
    3.69 mV of their taps. The
    offset deck is therefore back on Sparse, and KLU's speed there is lost.
    Copies of the six void decks at ss_cold, sf_cold and fs_hot on Sparse found the right
    operating point; five read 1.23 to 3.26 mV after calibration, and
    ss_cold, sample 13 gave no figure, because its search after calibration
    at tap 7 decided high 1.33 mV below a level that it decided low
    (section 4.24).

    The steps bench on KLU with rshunt, with and without xmu, stopped with
    the timestep collapsed at 10 to 41 ns at every corner (signoff sim,
    extracted). On KLU without rshunt, copies of its five corner runs ran
    through with every step and reach within 0.003 mV of Sparse's, in 193
    to 249 s against 521 to 570 s for the Sparse runs (these with twice as
    many runs on the machine), so the steps bench selects KLU alone. The
    model's calibration deck on KLU with rshunt, xmu and the node sets
    stopped at 31 ns (tt, sample 1), so it stays on Sparse, and so does the
    model's block deck, which forces hold and bias as the steps bench does
    and was not run on KLU here. The drift deck with the offset
    deck's settings read 0.083 mV of drift at ff_hot, sample 1, against
    0.259 mV on Sparse (hold droop -0.052 against -0.042 mV), both far
    within the 1 mV row, in about the same time with the machine loaded, so
    it stays on Sparse.

6.32 Steps search ran past its reach at ss_cold
    With the kick fingers' pass device drawn, the steps bench's first
    search at ss_cold for tap 1 with +0.2 V of trim ran into its end, 94 mV
    from its start at -40 mV, so the run printed no figure at all (signoff
    sim, extracted, this revision's steps deck before the change). The
    first stride is now 64 mV, so the first search reaches 128 mV from its
    start with a last stride of 0.03 mV, and a search counts as run into
    its end beyond 125 mV. It now finds that threshold at -148.1 mV, with a
    trim gain of 1.52 mV of threshold per mV of trim against 0.20 at -0.2 V
    of trim; the likely reason, not checked at the operating point, is an
    input pair in weak inversion at tap 1 and 1.62 V, against which the
    compensation pair's current weighs more.

6.33 Model's trim sweep too narrow for the wider compensation pair
    With the compensation pair at 0.2 of the input pair (section 4.23), the
    model bench stopped in its first deck: at tap 1 and +0.2 V of trim the
    frozen first stage balances at -64 mV, past the +-60 mV over which the
    deck swept the input, so no crossing was found (signoff sim, tt, sample
    1, the core's schematic). The sweep now spans +-200 mV; over the 21
    trims of -0.2 to +0.2 V the stage then balances once at every trim, from
    -64 to +30 mV at tap 1.

6.34 Gate-level energy deck stopped by its own time limit
    The energy bench's script gave the gate-level sequencer deck 20 minutes
    of wall time. In the CI run of f063be5 the deck started 26 minutes into
    the energy run with every core busy and passed that limit, so the run
    printed no energy and the row energy_per_conversion went unmeasured (it
    was unmet and listed already). A limit in seconds fails on a slower or
    busier machine rather than on the circuit, so the script sets none, and
    the energy bench's 120-minute time-out in the sign-off configuration
    bounds the whole run.

6.35 Run time: reltol 1e-3 at a 0.1 ns step limit, and the offset deck on KLU
    The CI run of f063be5 took 135 minutes, and with the offset deck back on
    Sparse a whole run would have taken about 150. A copy of its offset run
    of tt, sample 1 (KLU, rshunt 1e13, reltol 1e-4 at the 0.5 ns step limit)
    printed ngspice's statistics: 28,978 time points of which 6,895 were
    rejected, 111,837 iterations and 282 s of analysis, 194 s of it device
    load and 40 s factoring; the Sparse copy beside it took 498 s (299 s
    load, 126 s factoring) for the same points. Sections 6.17 and 6.29 had
    tried reltol 1e-3 at the 0.5 ns step limit (thresholds moved by up to
    3.8 mV) and with trtol scaled to keep the truncation tolerance (no
    fewer points); reltol 1e-3 at a 0.1 ns step limit had not been tried.
    Copies of that run, with seven other runs sharing the machine:

    =======================  ======  ===========  ======================
    Settings                 Time    Time points  After calibration,
                                                  taps 1, 4, 7 (mV)
    =======================  ======  ===========  ======================
    reltol 1e-4, 0.5 ns      284 s   28,978       0.256, 2.306, 1.766
    (one other run only)
    reltol 2e-4, 0.5 ns      308 s   22,897       0.266, 2.314, 2.277
    reltol 3e-4, 0.5 ns      262 s   19,350       0.269, 2.578, 1.793
    reltol 1e-3, 0.1 ns      194 s   14,834       0.249, 2.313, 1.770
    =======================  ======  ===========  ======================

    At 1e-3 and 0.1 ns the run took 57,977 iterations, half of those at
    1e-4, and its thresholds stayed within 0.01 mV, where the looser
    settings at 0.5 ns moved one of them by 0.27 or 0.51 mV. This corrects
    section 6.29's conclusion that no setting moves the time points. The
    flip bench at 1e-3 and 0.1 ns changed its decision once, at clock 90
    and 2.846 mV, against 2.853 mV at 1e-4 and 0.5 ns, and it now sweeps
    once with each setting. The column deck at 1e-3 and 0.1 ns (tt, sample
    1, copy of the CI run's deck, seven to nine runs on the machine) took
    18.5 min against 27.5 to 35.2 in that CI run, with no code error, every
    comparator settled at 26 clocks as there, and trims within 0.6 mV of
    that run's. The model's block and calibration decks on Sparse at 1e-3
    and 0.1 ns took 114 to 129 s and 230 to 239 s (signoff sim, tt, samples
    1 and 2, two runs on the machine) and gave agreements of 0.59 and 0.75
    mV; on KLU, with rshunt, xmu and gmin 1e-11, both stopped with the
    timestep collapsed (at 250 and 160 ns). The column, energy, offset and
    model block and calibration decks therefore set reltol 1e-3 with a 0.1
    ns step limit.

    The CI run of 5a074d8 with those settings took 118 min (7083 s), 100
    of them in the column's spec runs and 16.8 in its planted faults, where
    signoff ran the five steps runs of fine_plate_doubled on two cores,
    after one another, at 3.7 to 7 min each. The steps bench at 1e-3 and
    0.1 ns (copies of that run's five steps folders, three to five runs on
    the machine) took 2.4 to 3.6 min a run, and every step moved by 0.13 mV
    of trim or less, the trim reach by 0.51 mV or less and the fine step at
    the input by 0.08 mV or less, with the same rows met and missed and the
    same two corners without a fine step at the input, so the steps bench
    now sets them too; the CI run of 0957db1 with it took 96 min (5775 s),
    83 in spec runs and 12.3 in planted faults, whose five steps runs took
    2.3 to 2.9 min each. The margin, drift, sleep and noise benches keep the
    configuration's 1e-4 at 0.5 ns: the margin and drift figures sit within
    0.02 mV of their bounds, and sleep's depends on what ran before it.
    A 0.2 ns step limit at reltol 1e-3 changed the flip bench's decision
    five times, and 0.15 ns once but took only 6 % off an offset run, so
    the step limit stays at 0.1 ns.

    The offset deck is on KLU again. The broken operating point of section
    6.31 came from rshunt on KLU, not from the references: the 80 decks of
    the CI run of f063be5, solved for their operating point alone, put vpre
    near 0.577 V in 4 runs with rshunt and no node sets (sf_cold samples 1,
    3 and 11, ss_cold 15), in none without rshunt (but without it a tt
    transient stopped at 231 ns), in 6 with gmin at 1e-13, in 1 at 3e-12,
    and in none at 1e-11, at reltol 1e-4 and at 1e-3 alike (4 at 1e-3 with
    the default gmin). At that point an inverter's output sat near 0.5 V
    with its input at 1.8 V, which no DC solution allows. The deck sets gmin
    at 1e-11, whose 10 pS per junction moves a 1 pF node by under 10 uV in
    the run, and checks vpre at the transient's start; a point off by more
    than 2 mV is solved once more at gmin 1e-13, and a run still off gives no
    figure. With the default gmin, the copy of sf_cold, sample 6 found vpre
    at 0.5765 V, and the second solution put it at 0.6005 V. The offset
    bench at tt (16 samples, signoff sim, about eight runs on the machine)
    then read 0.86 to 2.97 mV after calibration in every run, in 131 to 198
    s a run against about 7.5 min on Sparse. Against the 14 samples that
    gave figures in the CI run of f063be5, 26 of the 42 thresholds after
    calibration stayed within 0.05 mV, 14 moved by 0.24 to 0.50 mV, about
    one step of the dither that calibration ends in, and two by 1.99 and
    2.45 mV (tap 7 of samples 11 and 6); the largest residual was 2.97 mV
    in both. A calibrated threshold is where a dither of fine steps stops,
    and a fine step moves the threshold by several mV at the input
    (signoff/pending, pump_fine_input_step_max), so the end point follows
    small numerical differences.

    The gate-level sequencer deck took 748 s on KLU against 1608 s on
    Sparse, with both energies within 0.4 % (the stimulus of that CI run's
    energy run, tt), and now selects KLU.

    The sleep bench was not shortened. Started asleep, with the weights
    held by initial conditions and no wake at all, it read 37.3 nA at 1.62 V
    and 41.3 nA at 1.98 V (ff_hot, signoff sim); with the same initial
    conditions and a 17-clock wake, 58.2 nA at 1.62 V; the bench as it stands, with its writes and 37 awake
    clocks, read 90.1 nA in that CI run. The difference is all in vdd's
    current, so what ran before sleep still shows 3 us after it, and the
    bench keeps its sequence and its time.

6.36 Run time: truncation tolerance at the 0.1 ns step limit
    The CI run of 0957db1 took 96 min here and did not finish within CI's
    120 min on the machine that judges it, so a whole run needed a margin
    that the decks' settings of section 6.35 did not give. ngspice's
    statistics (rusage, signoff sim at tt, samples 1 and 2, other runs on
    the machine) showed the decks at reltol 1e-3 and a 0.1 ns step limit
    still rejecting points: an offset run took 57,670 iterations over
    14,799 time points, 1,004 of them rejected by the truncation test, and
    a column run 105,655 iterations over 25,851 points, 2,092 rejected. At
    that step limit the limit sets the step, and a rejected point is
    redone at a shorter step that the limit did not ask for.

    =====================================  ===========  ========  ==========
    Offset deck, tt, sample 1              Iterations   Points    Rejected
    =====================================  ===========  ========  ==========
    reltol 1e-3, trtol 7 (as before)       57,670       14,799    1,004
    reltol 1e-3, trtol 14                  51,038       12,944    13
    reltol 2e-3, trtol 7                   50,126       12,944    13
    reltol 5e-3, trtol 7                   48,255       12,780    0
    =====================================  ===========  ========  ==========

    With trtol at 14 every threshold before and after calibration, at taps
    1, 4 and 7 of both samples, stayed within 0.025 mV of its value at 7.
    reltol 2e-3 moved one threshold after calibration by 0.37 mV (tap 1,
    sample 2), and 5e-3 moved several by up to 2 mV, so the Newton
    tolerance stays at 1e-3 and only the truncation tolerance is doubled.
    Lowering trtol instead, with a longer step limit, gave more points, not
    fewer: trtol 1 at 0.5 ns took 25,373 points with 6,115 rejected, and
    trtol 3 at 0.2 ns 17,696 with 3,497 (copies of the offset deck run
    without the sign-off's start-up file, which changes the time per
    iteration but not the trend).

    The column deck holds the sequencer's XSPICE devices, with which ngspice
    takes trtol from xtrtol, so the deck sets xtrtol to 14 in its control
    block. Both column runs then took 91,969 and 92,537 iterations and 392
    to 409 rejected points, with no code error, every comparator settled at
    26 clocks, and trims within 0.9 mV of those at 7, about one fine step of
    the dither that calibration ends in. reltol 2e-3 there gave the same
    count and moved one trim by 1.0 mV. The steps bench at trtol 14 (tt and
    ss_cold) moved every step by 0.15 mV of trim or less and the trim reach
    and the fine step at the input by 0.05 mV or less, with the same rows
    met and missed (fine step 2.42 mV at ss_cold). The model bench at tt
    (samples 1 and 2) gave agreements of 0.65 and 0.54 mV, against 0.59 and
    0.75 mV in the CI run of 0957db1. The flip bench at reltol 1e-3, trtol
    14 and 0.1 ns changed its decision once, at clock 90 and 2.841 mV, and
    the energy bench's column deck with xtrtol at 14 gave 12.13 pJ per
    conversion against 12.09 pJ (tt, signoff sim). The
    column, energy, offset, steps and the model's block and calibration
    decks therefore set trtol (or xtrtol) to 14, and the flip bench's second
    sweep uses it.

    Two other decks were tried and kept as they were. The sleep bench with
    xtrtol at 14 took 17 % fewer iterations, but read 80.7 nA at 1.98 V
    against 89.7 nA (89.99 against 90.15 nA at 1.62 V), and at reltol 1e-3
    it read 106.3 nA at 1.98 V: its figure follows numerical differences in
    what ran before sleep (section 6.35), so its settings stay. The
    gate-level sequencer deck, whose step no limit sets, moved its vdd
    energy by -10 % and its clock energy by +49 % at trtol 14, so it stays
    at 7.

    The CI run of de9f6ee with these settings read 0.43 to 4.36 mV after
    calibration in all 80 offset runs, where the run of 0957db1 at trtol 7
    had read up to 5.43 mV (tap 7 of sf_cold, sample 13, now -3.62 mV) and
    given no figure in two runs. signoff fails a pending row under which
    nothing fails, so that run ended SIGNOFF FAIL on the offset_residual
    row alone and was stopped in its planted faults; the row left the
    pending list, and the project's rows residual_margin and settle_stretch
    record that the residual is a dither end point met without a shown
    margin and that one column run (ff_hot, sample 2) now settles at 43
    clocks, past the stretch row's 32, where it settled at 26 at trtol 7.
    The CI run of ee8f12a, with the same figures, took 82 min (4912 s)
    against 96: 71 min of spec runs (558 run minutes against 645; offset 173
    against 236, model 52 against 81) and 9.5 min of planted faults against
    12.3.

7 Layout
--------

7.1 Quad dummies counted as devices
    Dummies sharing diffusion with the quads' drains stayed in netgen's
    count: nfet_01v8_lvt 17 in the layout against 15 in the schematic
    (signoff run of the calcomp configuration, drc and lvs). Each dummy was
    then given a diffusion of its own with every terminal on the body net,
    which netgen drops. The compensation quads' dummy on the axis is still
    drawn that way, and the input quads' four end dummies have since become
    the kick fingers (section 7.17).

7.2 Hold moved by the clock track
    In the first extraction, hold jumped 16 mV at each rising clock edge
    while bias did not, because its long track ran beside the clock's (delay
    bench, tt, extracted). Matched pairs now run between ground tracks, in a
    channel below the row, and hold and bias track within 1 mV.

7.3 Latch stopped regenerating
    With the set-reset latch and the ready gate placed among the pump logic,
    latch_p and latch_n ran side by side over most of the row: 26.5 fF
    between them and 75 fF each, and both sat near 0.7 V for the whole clock
    (delay bench, tt, extracted). Every comparator device is now in the core,
    and the latch nets are a shielded pair.

7.4 Unequal wiring on the first-stage nodes
    Channel placement gave first_n 26 fF against 19 fF on first_p, and
    -20 mV still decided positive (delay bench, tt, extracted). The two
    tracks of a pair now span the same x range, and the two nets carry
    20.8 fF each, within 0.1 fF.

7.5 Pump nodes on long tracks
    p_fine and q_fine ran 190 um beside switching nets, because the pump
    capacitors sat at the far end of the capacitor row. They now sit next to
    the pump switches, on shielded pairs of 20 to 36 um. p_fine still couples
    0.8 fF to step_fine_b against 0.43 fF to step_fine, about a third of the
    fine packet.

7.6 Compensation pair too narrow for a quad
    At W = 1.2 um, four fingers of 0.3 um fall below the 0.42 um minimum. The
    quad is drawn as two fingers of 0.6 um, AB left of the axis and BA right.

7.7 Extracted comparator slower than the schematic
    The row-and-channel layout adds about 11 fF of wiring to each
    first-stage node, 12 fF to each latch node and 14 fF to decision_b. At
    -1 mV the extracted cell decided in 2.76, 4.90 and 2.06 ns at tt, ss_cold
    and ff_hot, against 1.14, 1.91 and 0.87 ns for the schematic (delay
    bench, before the lvt feeds of note 4.16), and in the offset bench at tt
    calibration did not converge on it (residual 15.1 to 34.4 mV in two
    samples, against 1.9 to 3.2 mV on the schematic). The core is now drawn
    by hand (section 7.10) and the calibration's gates sit in a row of their
    own (sections 7.12 and 7.13); the extracted cell decides in 1.44 and
    2.23 ns at tt and ss_cold (delay bench, 5 mV) and calibrates to 0.60 and
    1.48 mV in two samples at tt (offset bench, extracted).

7.8 Delay bench read the decision before
    At 1 mV, and at 5 mV at ss_cold, every decision of the delay bench
    repeated the one before it, on the schematic too (11.2 ns at ss_cold,
    schematic). The bench's 4 um sampler left 27 % of each 25 mV level step
    on the top plate's share at ss_cold, so the share sat on the wrong side
    of the tap. A 24 um sampler with half-size dummies settles within the
    window at every corner and lands within 0.5 mV of the level; the
    schematic then decides in 0.94, 1.32 and 0.80 ns at tt, ss_cold and
    ff_hot at 5 mV, and in 1.59 ns at ss_cold at 1 mV. The row keeps 5 mV,
    above the residual budget. A 4.4 kOhm tap divider had let the
    comparator's switches lift the tap by 1.8 mV; it is now 44 Ohm.

7.9 KLU and rshunt on the extracted netlist
    With rshunt = 1e15 and KLU, the extracted offset bench stopped with
    "timestep too small" at 20.6 to 80.6 ns, depending on the layout
    revision. Sparse with rshunt, or KLU without it, ran through. rshunt is
    there for a floating pump node of the schematic (section 6.6); the runs
    on the extracted cell in sections 7.10 to 7.14 used KLU without it.

7.10 Comparator core drawn by hand
    The comparator's 33 devices are placed and wired by hand in a 22.2 um
    by 18.8 um cell, mirrored about the axis of the quads. Extracted wiring
    is 3.9 fF on each first-stage node and on each latch node, 1.45 fF on
    each latch source, 3.1 fF on decision and decision_b and 0.8 fF on
    ready, each pair within 0.08 fF. At 5 mV the extracted core decides in
    1.13, 1.56 and 0.97 ns at tt, ss_cold and ff_hot, against 0.88, 1.16
    and 0.78 ns for the schematic (core delay deck, ideal inputs, no
    mismatch). Each first-stage net spans 14 um from the outer drain of one
    ABBA strip to the middle drain of the other, and the set-reset and ready
    gate inputs cost each latch node a second track, so the nodes stay near
    4 fF rather than 3. In the first cut nothing lay between the clock track
    and first_p left of the precharge row, and the extracted core read
    +0.25 mV as negative in every clock (tt, no mismatch); a mirrored well
    track there balanced the couplings at 0.124 and 0.118 fF.

7.11 Pump nodes drawn under their switches
    Each pump node's move and park switches now share one diffusion, with
    the node as its middle terminal, the n and p strips sit on either side
    of one n-well edge, and the node's capacitors lie right below them. The
    two top plates of a fine node drop into one gap between them, so that
    the node couples alike to both plate drivers (0.43 and 0.40 fF, against
    0.73 and 0.45 fF before), and every pump node runs alone between ground
    tracks, because p and q nodes move in opposite directions and 1.8 fF
    between them took a share of each packet. Wiring fell from 15.9 to 3.8 fF
    on the fine nodes and from 13.5 to 5.4 and 6.1 fF on the coarse ones
    (signoff extract of the calcomp configuration).

7.12 Calibration gates in a row of their own
    In one row of 190 devices the pump's timing gates sat 150 um from the
    switches that they drive. The switches and the core now form the lower
    row and the gates an upper row, drawn mirrored about the channel that
    both share, with devices that share a terminal chained on one
    diffusion. The tracks are assigned by hand in a table: a net with a pin
    in the lower row must lie below every net whose upper-row pin shares its
    column, and the script stops on any track that two nets overlap, any
    column where two stubs meet and any track over the core. The upper row
    takes its supplies from rails on its outer side. The cell is 263 um by
    33 um.

7.13 Pump timing too slow for its wiring
    With minimum-width gates the drawn cell hung 20 to 40 fF of wire on
    park, move, the plate nets and dir, and the extracted pump sequence ran
    about 5 ns behind the falling clock, into the next decision: both steps
    of a pair moved the trim the same way (steps bench, tt, extracted,
    coarse 1.8 and -4.8 mV at +0.2 V). The same netlist with its wiring cut
    to 30 % stepped as the schematic, so the load was the cause. The timing
    gates and plate drivers are now 2 um p and 1 um n; the extracted steps
    then read 18.2 to 28.6 mV coarse and 1.4 to 6.1 mV fine (steps bench,
    tt, extracted, no mismatch), and the schematic's are unchanged (21.5 to
    30.0 and 2.7 to 6.3 mV).

7.14 Extracted pump too slow at ss_cold
    With the timing gates at 2 um and 1 um the extracted cell steps as the
    schematic at tt (coarse 19.7 to 30.4 mV, fine 2.63 to 7.22 mV, steps
    bench, extracted) and calibrates there (residual 0.60 and 1.48 mV, offset
    bench, tt, two samples, extracted), but at 1.62 V its steps go the wrong
    way: at ss_cold both coarse steps at +0.2 V lowered the trim, and at
    fs_hot the fine step away from zero at -0.2 V was 0.35 mV. The whole
    sequence runs about 2.5 ns behind the schematic's at ss_cold: the
    decision comes 3.5 ns after the clock, the plates flip for a new
    direction 1.5 ns later, and the pump node has not come back to the tap
    when the move switches close; the plates then return while the next
    decision is being made. A 24 um header and a 20 um decoupling plate on
    the awake rail (it sagged by 100 to 170 mV at tt) cut the coarse error
    but did not remove it (steps bench, ss_cold, extracted). The same
    extracted netlist with every calibration gate doubled again (4 um p and
    2 um n, edited in the netlist) stepped the right way at ss_cold (coarse
    17.4 to 29.5 mV), but its fine step away from zero at -0.2 V was still
    0.75 mV at tap 4, because the drawn pump node adds 4 to 6 fF to the
    sharing of section 4.17. Drawn that way (4 um fingers in the gate row)
    the extracted cell read coarse steps of 16.5 to 29.2 mV at ss_cold and
    a smallest fine step of 0.62 mV, at tap 4 (steps bench, ss_cold,
    extracted, not in the column's netlist). That 0.62 mV was mostly the
    tail of the coarse step before it, which the steps bench counted in the
    fine step (section 6.14). With each step read whole, the 4 um and 2 um
    gates step the right way at every corner (section 7.15).

7.15 Fine step away from zero with the drawn pump node
    Read whole (section 6.14), the extracted cell's fine step away from zero
    at 0.2 V of trim was 2.45 mV at sf_cold, 2.50 at fs_hot and 2.55 at
    ss_cold with 1.3 um plates, against 6.2 mV at zero trim at tt: the drawn
    node adds about 4 fF to the sharing of section 4.17. The larger fine
    plates are now 1.35 um. The extracted steps then read 3.23 (sf_cold) to
    4.09 mV (ff_hot) away from zero and at most 8.55 mV towards it, and the
    coarse steps 18.6 to 31.5 mV (steps bench, all five corners, extracted,
    no mismatch). The lower bounds of the step rows are now half of the
    nominal at tt (26.4 mV coarse, 6.2 mV fine, steps bench, extracted),
    stated beside the rows in the column's sign-off configuration.

7.16 Energy of the drawn calcomp in conversion
    With the extracted calcomp in the energy bench the column took 11.29 pJ
    per conversion at tt, 8.14 pJ of it from vdd, against 7.32 pJ (4.21 pJ
    from vdd) with the same schematic (energy bench, tt, extracted and
    --schematic). One calcomp converting at tap 4 took 0.839 pJ per
    conversion extracted and 0.371 pJ on its schematic (scratch deck, tt).
    Summing each net's drawn capacitance times its rise per conversion put
    most of the difference on the nets that toggle in every conversion:
    sample_b (38.4 fF of wire) and sample (30.1 fF), which ran from the
    switch drivers at the far end of the gate row to the copies' sampling
    switches beside the core, ready (13.0 fF), clk and clk_b. Putting the
    switch drivers at the head of the gate row, above the switches, with the
    channel's tracks in a new order that met the same checks, took sample and
    sample_b to 12.3 and 23.1 fF and the calcomp to 0.712 pJ (same deck), but
    the extracted fine step away from zero at tap 1 fell from 3.40 to 2.66 mV
    at ss_cold (steps bench, extracted), so that layout was not kept. The row
    energy_per_conversion stays unmet: even at 0.712 pJ, seven calcomps leave
    no room under 8 pJ for the ladder's 1.93 pJ, VREF's 0.89 pJ and the rest
    of vdd.

7.17 Kick fingers drawn in place of the end dummies
    The four end dummies of the input quads are now the kick fingers of the
    comparator, each on the dummy's own diffusion with clk at both ends and
    its gate on the inp or inn track. Left of the axis xkick_p1 is the inner
    finger and xkick_n2 the outer one, and the mirror places xkick_n1 inside
    and xkick_p2 outside on the right, so that each input has one inner and
    one outer finger. clk reaches them on a met1 track through the quads at
    the height of the tail's gate contact, in two halves that end short of
    the compensation quads and hang from the clock riser at the left end and
    a second one at the right end. Drawn as one track across the axis, it
    coupled 0.033 fF more to first_n than to first_p. Every input gate's li
    now runs on to the inp track, which lies below inn's, because the
    shorter inn stubs left inn 0.37 fF below inp. The input switches are
    drawn 2 um wide from the schematic. The core stays 22.2 um by 18.8 um
    and the calcomp 305.9 um by 39.3 um. The fingers have since moved from
    clk to kick_clk (section 7.19).

    The extracted wiring before and after, in fF, is given in the following
    table (signoff extract of the core alone and of the calcomp
    configuration). In the calcomp inp carries more than inn because the top
    plate's and the copy's switches both sit on it.

    ================  ===========  ===========  ==============  ==============
    net               core before  core after   calcomp before  calcomp after
    ================  ===========  ===========  ==============  ==============
    inp               5.14         6.65         13.13           13.88
    inn               4.89         6.71         11.30           12.76
    clk               5.26         9.64         27.64           32.04
    first_p           3.91         4.08         3.91            4.08
    first_n           3.88         4.05         3.88            4.05
    clk to first_p    0.124        0.559        0.124           0.559
    clk to first_n    0.118        0.573        0.118           0.573
    clk to inp        0            0.383        0               0.383
    clk to inn        0            0.377        0               0.377
    ================  ===========  ===========  ==============  ==============

    The latch nodes are unchanged (3.93 and 3.85 fF). The drawn cell decides
    in 1.43, 2.45 and 1.15 ns at tt, ss_cold and ff_hot, against 1.39, 2.14
    and 1.14 ns before (delay bench, extracted, slower sign), so ss_cold is
    left 0.05 ns under the 2.5 ns of its row. The slower sign is -5 mV,
    because without calibration the cell's threshold at ss_cold has moved
    from between -1 and 0 mV to between -4 and -3 mV, on the schematic too,
    and lies between -2 and -1 mV on the schematic with the kick fingers and
    4 um input switches (scratch copy of the delay bench stepping 1 mV levels,
    each after a 20 mV level of the other sign). At tt the drawn cell's
    threshold lies between -1 and 0 mV. Calibration removes this offset,
    but the delay bench runs uncalibrated.

7.18 Offset bench stopped under KLU with the kick fingers
    With the drawn kick fingers the offset bench stopped with "timestep too
    small" at 20.4 ns in sample 1 and at 4.4 ns in sample 2, just after a
    falling edge of clk and of pre (signoff sim, tt, two samples, extracted).
    The same bench ran through on the calcomp's schematic (residual 3.16 to
    4.93 mV) and on the layout without the fingers and with 4 um input
    switches (9.06 to 10.22 mV). Copies of the two stopped runs with Sparse in
    place of KLU ran through and left at most 1.80 mV after calibration (tap
    4, sample 1), with tap 7 at -0.62 and -0.45 mV against +10.22 and +9.06 mV
    without the fingers. The earlier extraction with its four end dummies
    rewired as kick fingers and its input switches cut to 2 um crawled at 93
    ns after 15 minutes under KLU, and spreading the fingers' lumped clk
    junction over the four devices only moved the stop to 125 ns, so no single
    feature of the drawing was found to cause it. The model bench's block deck
    stopped the same way under KLU at 10.6 ns (tt). The cause is not found.
    The calcomp's benches then went to ngspice's default Sparse solver, and
    the column's decks kept KLU, which ran the column at tt a quarter faster
    than Sparse (33 against 44 minutes, loaded machine) and ran both its tt
    samples through. With the pass device of section 7.19 the offset bench
    runs on KLU again with rshunt and the steps bench on KLU alone (section
    6.31).

7.19 Kick fingers fed through their pass device
    The kick fingers' diffusions are on kick_clk, which the pass device
    xkick_pass (nfet_01v8, 0.6 um by 0.15 um) takes from clk with its gate on
    the core's vdd, the calcomp's awake rail. The device lies at the left end
    of the core under the clock track, with its source on the clock riser's
    via there. Its gate lands on the vdd track that shields the latch sources
    from the clock, which now runs on to the left end, and its drain's li runs
    down to the former clock track through the quads. That track carries
    kick_clk in one piece from the pass device to the outer finger at the
    right end, because a single device feeds both halves. The clock riser at
    the right end fed only the right half and is removed. Left in place as a
    stub, it coupled 0.139 fF to first_n against 0.125 fF to first_p (signoff
    extract of the core alone). Drawn 0.97 um lower, the kick_clk track
    coupled 0.010 fF more to first_n than to first_p, against 0.021 fF at its
    present height, but it ran 0.36 um from the tail track and carried 1.2 fF
    more, so it stays at the height of the tail's gate contact. The core stays
    22.2 um by 18.8 um and the calcomp 305.9 um by 39.3 um.

    The extracted wiring with the fingers on clk and on kick_clk, in fF, is
    given in the following table (signoff extract of the calcomp
    configuration on the layout before and after). The latch nodes are
    unchanged (3.93 and 3.85 fF), and kick_clk couples to neither of them.

    ===================  ==========  =============
    net                  on clk      on kick_clk
    ===================  ==========  =============
    clk                  32.05       28.75
    kick_clk             --          4.21
    inp                  13.88       13.88
    inn                  12.76       12.76
    first_p              4.13        4.15
    first_n              4.11        4.13
    clk to first_p       0.571       0.123
    clk to first_n       0.585       0.130
    clk to inp           0.383       0.001
    clk to inn           0.377       0.003
    kick_clk to first_p  --          0.534
    kick_clk to first_n  --          0.555
    kick_clk to inp      --          0.367
    kick_clk to inn      --          0.368
    ===================  ==========  =============

    The drawn calcomp decides in 1.43, 2.16 and 1.16 ns at tt, ss_cold and
    ff_hot (delay bench, extracted, slower sign, signoff run of the calcomp
    configuration), against 1.43, 2.46 and 1.16 ns with the fingers on clk
    (signoff sim of the same bench on the layout before), so ss_cold is left
    0.34 ns under the 2.5 ns of its row. At ss_cold the two signs now decide
    in 1.76 and 2.16 ns, against 1.71 and 2.46 ns, which points to the
    uncalibrated threshold there lying nearer zero. It was not searched. The
    offset bench was not run on this layout.

7.20 Inputs coupled on neighbouring tracks
    The lower channel ran inp and inn as a pair on neighbouring tracks of one
    band, so that both carried the same wire, and the extracted calcomp
    coupled them by 3.22 fF. In conversion the positive input rises from vpre
    to the top plate's level each time the top plate is shared, about 0.75 V
    at tap 7, while the negative input sits on its copy, which floats after
    the precharge; through the coupling the copy rose by about 4.5 mV at
    tap 7 (offset bench, sf_cold, sample 1, with the copy saved), and by 5.6
    mV at the decision with the sampling switches of section 4.27. In
    calibration both inputs sit on their tap and nothing rises. The step grows with the tap, as the column's thresholds did.
    Taken out of the extracted netlists of the thresholds bench's runs of
    2026-12-29 (scratch copies), the coupling moved comparator 7 from +5.62 /
    +4.18 to +3.35 / +1.93 mV at ff_hot and from +6.06 / +4.87 to +3.03 /
    +4.33 mV at sf_cold (samples 1 / 2), with comparator 4 at most 3.46 mV,
    and tap 7 of the offset bench from +3.38 to -1.91 mV (ff_hot, sample 1)
    and from +1.95 to -1.53 mV (sf_cold, sample 1).

    Each input now runs in a band of its own between ground tracks. The
    calcomp couples them by 1.02 fF, which the extraction does not place;
    the core runs its input tracks with a ground track between them. inp
    carries 13.03 fF and inn 11.86 fF (13.88 and 12.76 before), and the
    calcomp is 305.9 um by 40.7 um (39.3 before). The thresholds bench, run
    corner by corner with two samples each on this layout (signoff sim
    benches/thresholds.toml thresholds, 2026-12-30), read:

    ==========  ==============  ==============  ==============  ==============  ==============
    Comparator  tt              ss_cold         ff_hot          sf_cold         fs_hot
    ==========  ==============  ==============  ==============  ==============  ==============
    7           +3.62 / +3.08   +5.23 / +3.65   +4.67 / +3.46   +5.12 / +4.58   +1.79 / +1.26
    4           +1.98 / +1.42   -0.69 / +0.06   +1.26 / +2.70   +1.26 / +2.05   -1.16 / -0.46
    1           +1.12 / +0.88   +1.68 / -0.19   +0.69 / +0.93   +0.15 / +2.75   -0.59 / +1.70
    ==========  ==============  ==============  ==============  ==============  ==============

    (mV, samples 1 / 2; at ss_cold, sample 1, tap 7's closest high and low
    steps crossed by 0.27 mV.) Comparator 7 still misses 5 mV at ss_cold and
    sf_cold in sample 1, by 0.23 and 0.12 mV, so the row stays unmet
    (signoff/pending, column_thresholds). The offset bench read 0.57 to 4.55
    mV after calibration at ff_hot and sf_cold together, 16 samples each
    (signoff sim, 2026-12-30), against 1.80 to 4.36 and 0.98 to 3.62 mV
    before (CI run of ee8f12a). The thresholds and offset runs were made
    with the padding capacitor as it was (4.96 um).

    With less coupling on each positive input the top plate carries less,
    and the top-plate margin moved to 17.31 mV at ss_cold and 18.53 mV at
    ff_hot, below its row's 17.8 mV at ss_cold (margin bench, extracted). The
    padding capacitor went from 4.96 to 5.14 um (Column switches, padding
    capacitor), which left 17.92 mV at ss_cold and 17.91 mV at ff_hot.

    In the CI run of 7b40bd0 (extracted calcomp, every locked row) the drift
    bench read 0.513, 0.029, 0.894 and 0.115 mV at ff_hot, samples 1 to 4,
    where sample 3 had read 1.021 mV, so the drift row is met; the mechanism
    of section 4.24 was not traced further, and sample 1 rose from 0.259 mV.
    Every column run settled in 26 clocks, where ff_hot, sample 2, had taken
    43, and the top-plate margin read 17.92 and 17.91 mV. signoff fails a
    pending row under which nothing fails, so that run ended SIGNOFF FAIL on
    the drift row's pending entry alone; the entry and the settling stretch
    row's left signoff/pending after it, and no whole CI run has been made
    since.
