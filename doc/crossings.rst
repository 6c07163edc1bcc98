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

Every figure below comes from one run of `make crossings`, started on
2026-12-25 at 10:49 UTC. The 35 runs (five benches at seven crossings) went
four at a time on eight shared cores and took 639 s of wall time in all. The
run was made in a copy of the working tree (commit f4b65f9 with the changes
not yet committed at 10:49 UTC), because decks and circuits in the checkout
changed during two earlier runs of the target, whose figures were discarded.
No source file changed in the copy during the run.

Every figure comes from the schematic. The crossings configuration sets no
layout, so the calcomp is simulated from its schematic and not from its
extracted netlist, and the other blocks are not drawn yet. Each crossing is one
run without mismatch. The noise figure is an estimate from .noise. Its bench
holds the comparator core alone, which contains no kit passive, so it reads
the same at tt_highpass and tt_lowpass.

For comparison, `signoff sim signoff/wesmar.toml margin --corner tt,ss_cold`
and `signoff sim signoff/wesmar.toml steps --corner ss_cold,ff_hot` were run
in the same copy after the crossings.

4 Figures
---------

The pump figures at every crossing are given in the following table, in mV of
trim.

==================  ===========  ===========  ========  ========  =====
Crossing            Coarse min   Coarse max   Fine min  Fine max  Reach
==================  ===========  ===========  ========  ========  =====
ss_cold_lowpass     17.17        25.07        2.182     5.437     26.22
ff_hot_lowsupply    20.83        29.79        2.356     6.196     29.04
ff_cold_highsupply  23.95        32.50        3.188     6.689     27.08
tt_highpass         24.01        32.71        2.956     6.722     26.98
tt_lowpass          19.18        27.51        2.545     5.869     27.18
sf_highsupply       24.15        32.47        3.231     6.686     27.71
fs_highsupply       24.01        32.63        3.195     6.729     24.77
Limit               >= 11.4      <= 45.6      >= 2.3    <= 9.2    none
==================  ===========  ===========  ========  ========  =====

The other figures at every crossing are given in the following table.

==================  ==========  =============  ===========  ======  ==========  ==============
Crossing            Noise (mV)  Flips          Margin (mV)  Gain    Weight (V)  Decision (ns)
==================  ==========  =============  ===========  ======  ==========  ==============
ss_cold_lowpass     0.357       1              1.81         0.8556  1.62        1.434
ff_hot_lowsupply    0.446       1              17.50        0.8753  1.62        1.022
ff_cold_highsupply  0.394       1              9.75         0.8657  1.98        0.691
tt_highpass         0.403       1              17.39        0.8746  1.8         0.947
tt_lowpass          0.403       1              -0.77        0.8533  1.8         0.942
sf_highsupply       0.428       1              14.18        0.8694  1.98        0.777
fs_highsupply       0.387       1              5.79         0.8618  1.98        0.935
Limit               <= 1        exactly 1      >= 17.8      none    vdd         <= 2.5
==================  ==========  =============  ===========  ======  ==========  ==============

In every crossing the smallest margin lies between MAC 14 and tap 7 above it,
so the level of MAC 14 sits too close to tap 7. The comparison runs gave a
margin of 9.04 mV at tt and 18.38 mV at ss_cold, and a smallest fine step of
2.475 mV at ss_cold and 2.941 mV at ff_hot.

5 Misses
--------

Two rows are missed at the crossings:

- top_plate_margin (at least 17.8 mV) is missed at all seven crossings:
  ss_cold_lowpass 1.81 mV, ff_hot_lowsupply 17.50 mV, ff_cold_highsupply
  9.75 mV, tt_highpass 17.39 mV, tt_lowpass -0.77 mV, sf_highsupply 14.18 mV
  and fs_highsupply 5.79 mV. At tt_lowpass the block stops working: the level
  of MAC 14 lies 0.77 mV below tap 7, so MAC 14 reads code 6 even with an
  ideal comparator. The row is missed at the locked tt corner as well (9.04
  mV), and at tt the margin follows the passives (17.39 mV high, 9.04 mV
  typical, -0.77 mV low).
- pump_fine_step_min (at least 2.3 mV of trim) is missed at ss_cold_lowpass,
  with 2.182 mV. The same bench gives 2.475 mV at ss_cold, where the passives
  are high. ff_hot_lowsupply meets it with 2.356 mV.

Every other figure meets its limit at every crossing. The coarse steps, the
largest fine step, the input noise, the decision changes and the decision time
are within their limits, and row 15 still holds its weight. The trim reach
(24.8 to 29.0 mV) has no limit.

6 Not run
---------

The column, offset, drift, energy and sleep benches were not run at the
crossings, so code errors, settling, residual offset, drift, energy and sleep
current are not known there. No mismatch sample was drawn, and no figure comes
from an extracted layout. No circuit was changed in answer to these misses.
