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
drawn calcomp in its own configuration, but both are applied here at every
crossing. The steps are given in mV of trim (hold less bias), not
input-referred.

=============  ===================================  ========================  ================  =================================
Bench          Circuit                              Figure                    Limit             Row
=============  ===================================  ========================  ================  =================================
steps          ladder, calcomps at taps 1, 4 and    coarse_trim_step_min_mv   at least 13.2 mV  pump_coarse_step_min (column)
               7, trim forced to +-0.2 V
steps                                               coarse_trim_step_max_mv   at most 45.6 mV   pump_coarse_step_max (column)
steps                                               fine_trim_step_min_mv     at least 3.1 mV   pump_fine_step_min (column)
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

Every figure below comes from one run of `make crossings` started on
2026-12-25 at 20:02 UTC, in a working tree whose spice/, benches/, layout/
and crossings/ files are those of the commit that records this run. The 35
runs (five benches at seven crossings) went four at a time on eight cores and
took 689 s of wall time in all, with the target's checksum guard on spice/,
benches/ and the configuration.

The crossings configuration now names the calcomp's layout, as the column's
does, so every bench that holds a calcomp simulates its extracted netlist
(capacitance only); the other cells are schematics. Each crossing is one run
without mismatch. The noise figure is an estimate from .noise. Its bench
holds the comparator core's schematic alone, which contains no kit passive,
so it reads the same at tt_highpass and tt_lowpass.

4 Figures
---------

The pump figures at every crossing are given in the following table, in mV of
trim.

==================  ===========  ===========  ========  ========  =====
Crossing            Coarse min   Coarse max   Fine min  Fine max  Reach
==================  ===========  ===========  ========  ========  =====
ss_cold_lowpass     16.47        26.40        2.937     7.362     29.58
ff_hot_lowsupply    20.55        30.81        3.558     8.194     34.93
ff_cold_highsupply  23.87        33.87        4.469     9.024     33.65
tt_highpass         23.81        33.94        4.226     8.898     31.94
tt_lowpass          19.20        29.13        3.556     8.024     32.65
sf_highsupply       24.14        34.08        4.533     9.036     33.37
fs_highsupply       24.05        34.15        4.512     9.077     29.36
Limit               >= 13.2      <= 45.6      >= 3.1    <= 9.2    none
==================  ===========  ===========  ========  ========  =====

The other figures at every crossing are given in the following table.

==================  ==========  =============  ===========  ======  ==========  ==============
Crossing            Noise (mV)  Flips          Margin (mV)  Gain    Weight (V)  Decision (ns)
==================  ==========  =============  ===========  ======  ==========  ==============
ss_cold_lowpass     0.357       1              19.59        0.8759  1.62        2.125
ff_hot_lowsupply    0.446       1              19.15        0.8945  1.62        1.419
ff_cold_highsupply  0.394       1              26.45        0.8881  1.98        1.020
tt_highpass         0.403       1              19.28        0.8971  1.8         1.389
tt_lowpass          0.403       1              17.94        0.8749  1.8         1.390
sf_highsupply       0.428       1              23.00        0.8908  1.98        1.208
fs_highsupply       0.387       1              25.24        0.8842  1.98        1.322
Limit               <= 1        exactly 1      >= 17.8      none    vdd         <= 2.5
==================  ==========  =============  ===========  ======  ==========  ==============

5 Misses
--------

One row is missed at the crossings:

- pump_fine_step_min (at least 3.1 mV of trim, half the nominal fine step at
  tt) reads 2.937 mV at ss_cold_lowpass, the step away from zero at 0.2 V of
  trim. The pump node's own capacitance shares with the hold and pulls each
  step back towards zero, and the packet is smallest at 1.62 V and with low
  MIM. The largest fine step, 9.08 mV at fs_highsupply, is already within
  0.2 mV of its bound, so larger plates cannot meet both (Design notes,
  sections 4.17 and 7.15). signoff/pending lists it.

Every other figure meets its limit at every crossing. The margin is smallest
at tt_lowpass (17.94 mV), where low passives set the lowest gain, and row 15
still holds its weight. No block stops working at a crossing: every margin is
positive, so an ideal comparator would read every MAC value right.

6 Not run
---------

The column, offset, drift, energy and sleep benches were not run at the
crossings, so code errors, settling, residual offset, drift, energy and sleep
current are not known there. No mismatch sample was drawn.

The sleep current at ff, 70 C and 1.62 V was seen failing, at 328.8 nA
against 200 nA, while the ladder's enable switch was a pfet_01v8 (Design
notes, section 1.2). It is now a locked row of its own (ff_hot with vdd at
1.62 V, passives low) and reads 90.1 nA with the pfet_01v8_hvt switch
(CI run of f063be5, extracted calcomp). With high
passives, as at ff_hot_lowsupply, it was not run.

The crossings were not run again after the ladder's enable switch became a
pfet_01v8_hvt, nor after the calcomp gained its kick fingers and their pass
device, the compensation pair grew to 1.6 um, each comparator input got a
channel track of its own and the padding capacitor grew to 5.14 um (Design
notes, sections 1.2, 4.22, 4.23, 7.19 and 7.20), so the figures above are
those of the earlier design.

7 Earlier runs
--------------

The run of `make crossings` at commit 93a6fb6 (schematic calcomp) missed
top_plate_margin at ff_hot_lowsupply and tt_highpass, pump_fine_step_min
(then at least 2.3 mV) at ss_cold_lowpass and decision_time at
ss_cold_lowpass (11.05 ns). The margin bench then started with the tap
copies afloat (Design notes, section 2.6), the delay bench's sampler left
27 % of each level step unsettled (section 7.8), and the fine plates were
1.25 um (section 4.17). Its figures are superseded by the run above.
