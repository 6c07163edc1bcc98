.. ---------------------------------------------------------------------------
.. crossings.rst  Short benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

Crossings of the specification's ranges
=======================================

The column is specified over a supply of 1.62 to 1.98 V, a temperature of 0 to
70 C, the five process corners of the PDK's transistors and the high and low
corners of its passives (res_high_po and cap_mim_m3_1, moved together). The
locked corners pair slow transistors with high passives at 1.62 V and 0 C, and
fast transistors with low passives at 1.98 V and 70 C. The short bench of each
block was run once at the seven crossings that the ranges allow and the locked
corners leave out. The crossings are kept in crossings/crossings.toml,
outside signoff/, so CI never runs them. `make crossings` runs every bench
there once at every crossing and prints the figures.

1 Crossings
-----------

The crossings are listed in the following table. Passives marked typical have
no res or cap corner set. Every crossing sets vpre to 0.6 V and vref to 1.0 V,
as the locked corners do.

==================  =======  =======  ========  ========  ==============================================
Crossing            Process  vdd (V)  Temp (C)  Passives  Case left out by the locked corners
==================  =======  =======  ========  ========  ==============================================
ss_cold_lowpass     ss       1.62     0         low       slow and cold transistors with low passives
ff_hot_lowsupply    ff       1.62     70        high      fast and hot at low supply, high passives
ff_cold_highsupply  ff       1.98     0         typical   fast and cold at high supply
tt_highpass         tt       1.8      27        high      high passives against typical transistors
tt_lowpass          tt       1.8      27        low       low passives against typical transistors
sf_highsupply       sf       1.98     27        typical   skewed transistors at high supply
fs_highsupply       fs       1.98     27        typical   skewed transistors at high supply
==================  =======  =======  ========  ========  ==============================================

2 Benches and limits
--------------------

The benches and their figures are listed in the following table, each with
the limit that the sign-off configurations set for the same figure. The
decision_flips row is set at tt alone, and the decision_time row holds the
drawn calcomp, but both are applied here at every crossing. The steps are
given in mV of trim (hold less bias), not input-referred.

=============  ===================================  ========================  ================  =================================
Bench          Circuit                              Figure                    Limit             Row
=============  ===================================  ========================  ================  =================================
steps          ladder, calcomps at taps 1, 4 and    coarse_trim_step_min_mv   at least 11.4 mV  pump_coarse_step_min (column)
               7, trim forced to +-0.2 V
steps                                               coarse_trim_step_max_mv   at most 45.6 mV   pump_coarse_step_max (column)
steps                                               fine_trim_step_min_mv     at least 2.3 mV   pump_fine_step_min (column)
steps                                               fine_trim_step_max_mv     at most 9.2 mV    pump_fine_step_max (column)
steps                                               trim_reach_mv             none, printed     trim_reach (column, stretch)
noise          comparator core, .noise on the       input_noise_mv            at most 1 mV      input_noise (locked, stretch)
               first stage frozen
flip           one calcomp at tap 4, swept over     decision_changes          exactly 1         decision_flips (column, tt)
               +-15 mV in 120 clocks
margin         column without the sequencer,        margin_mv                 at least 17.8 mV  top_plate_margin (column)
               comparators in reset, MAC 0 to 16
margin                                              gain                      none              none
margin                                              weight15_v                none (vdd)        none
calcomp_delay  one calcomp at tap 4, not            decision_ns               at most 2.5 ns    decision_time (drawn calcomp)
               calibrated, 5 mV overdrive
=============  ===================================  ========================  ================  =================================

The column rows are in signoff/wesmar.toml, the locked rows in
signoff/wesmar.limits.toml and the calcomp row in signoff/calcomp.toml.
weight15_v is the weight of row 15 at the end of the margin run, which must
still read vdd.

3 Run
-----

Every figure below comes from one run of `make crossings` in the checkout at
commit 93a6fb6, started on 2026-12-25 at 12:24 UTC. The 35 runs (five
benches at seven crossings) went four at a time on eight cores and took 644 s
of wall time in all, with the target's checksum guard on spice/, benches/ and
the configuration. An earlier run on a copy of the working tree of 10:49 UTC,
before the unit capacitor grew to 11.1 um, the padding capacitor was trimmed
again and the input switch gates moved to the supply, gave other margins
(1.81 to 17.50 mV); its figures are superseded and not listed.

Every figure comes from the schematic. The crossings configuration sets no
layout, so the calcomp is simulated from its schematic and not from its
extracted netlist. Each crossing is one run without mismatch. The noise
figure is an estimate from .noise. Its bench holds the comparator core alone,
which contains no kit passive, so it reads the same at tt_highpass and
tt_lowpass.

4 Figures
---------

The pump figures at every crossing are given in the following table, in mV of
trim.

==================  ===========  ===========  ========  ========  =====
Crossing            Coarse min   Coarse max   Fine min  Fine max  Reach
==================  ===========  ===========  ========  ========  =====
ss_cold_lowpass     17.18        25.06        2.183     5.434     25.78
ff_hot_lowsupply    20.83        29.78        2.357     6.195     28.56
ff_cold_highsupply  23.94        32.48        3.186     6.687     26.71
tt_highpass         24.01        32.71        2.955     6.720     26.55
tt_lowpass          19.18        27.50        2.544     5.867     26.47
sf_highsupply       24.14        32.46        3.230     6.679     27.33
fs_highsupply       24.01        32.62        3.195     6.726     24.43
Limit               >= 11.4      <= 45.6      >= 2.3    <= 9.2    none
==================  ===========  ===========  ========  ========  =====

The other figures at every crossing are given in the following table.

==================  ==========  =============  ===========  ======  ==========  ==============
Crossing            Noise (mV)  Flips          Margin (mV)  Gain    Weight (V)  Decision (ns)
==================  ==========  =============  ===========  ======  ==========  ==============
ss_cold_lowpass     0.357       1              23.79        0.8810  1.62        11.05
ff_hot_lowsupply    0.446       1              15.57        0.8953  1.62        1.035
ff_cold_highsupply  0.394       1              23.30        0.8890  1.98        0.689
tt_highpass         0.403       1              16.37        0.8957  1.8         0.946
tt_lowpass          0.403       1              21.93        0.8794  1.8         0.940
sf_highsupply       0.428       1              21.09        0.8917  1.98        0.781
fs_highsupply       0.387       1              24.27        0.8859  1.98        0.934
Limit               <= 1        exactly 1      >= 17.8      none    vdd         <= 2.5
==================  ==========  =============  ===========  ======  ==========  ==============

5 Misses
--------

Three rows are missed at the crossings:

- top_plate_margin (at least 17.8 mV) is missed at ff_hot_lowsupply
  (15.57 mV) and tt_highpass (16.37 mV), the two crossings with high passives
  and a gain near 0.896, where the odd MAC levels come close to the taps above
  them. At the locked corners the same row is missed at ss_cold (11.74 mV,
  CI run of 93a6fb6), where the passives are high as well.
- pump_fine_step_min (at least 2.3 mV of trim) is missed at ss_cold_lowpass
  with 2.183 mV. At the locked corners it is missed at fs_hot (2.23 mV).
- decision_time (at most 2.5 ns, the drawn calcomp's row) reads 11.05 ns at
  ss_cold_lowpass on the schematic: the uncalibrated cell decided the wrong way
  at 5 mV there, so the figure is the next clock's decision. The row holds
  the extracted cell at tt, ss_cold and ff_hot in its own configuration.

Every other figure meets its limit at every crossing. The coarse steps, the
largest fine step, the input noise and the decision changes are within their
limits, and row 15 still holds its weight. The trim reach (24.4 to 28.6 mV)
has no limit. No block stops working at a crossing: every margin is positive,
so an ideal comparator would read every MAC value right.

6 Not run
---------

The column, offset, drift, energy and sleep benches were not run at the
crossings, so code errors, settling, residual offset, drift, energy and sleep
current are not known there. No mismatch sample was drawn, and no figure comes
from an extracted layout. signoff/pending lists the misses.

7 Changes since the recorded run
--------------------------------

Two of the misses were traced after the run above, and `make crossings` has
not been run again since. The fine pump plates are now 1.3 um (Design notes,
section 4.17), and a scratch copy of this configuration then read a smallest
fine step of 2.99 mV at ss_cold_lowpass (steps bench, schematic). The delay
bench's wrong decisions came from its own top-plate sampler, which left 27 %
of each level step unsettled at ss_cold (Design notes, section 7.8); after
its fix the schematic decides in 1.32 ns at ss_cold at 5 mV, and the crossing
itself was not run again. The margin bench started with the tap copies afloat,
which pulled the taps down for some 16 conversions (Design notes, section 2.6);
it now wakes with hpre high, which took ss_cold from 11.74 to 18.38 mV at the
locked corners, and the two margin misses above have not been run again.
