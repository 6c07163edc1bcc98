# Wesmar

Wesmar is an analog and mixed-signal IP block on SKY130 for wearable biosignal chips. It is one 16-row
charge-domain compute-in-memory column with a 3-bit flash read-out. Each row stores a one-bit weight in a 6T
cell, and the column computes the dot product (MAC, 0 to 16) of the weights with 16 one-bit row inputs as
charge on one shared top plate. Seven double-tail latch comparators compare the top plate with the taps of a
res_high_po ladder, and each one nulls its own offset with a charge-pump calibration at every wake-up. The
code is min(floor(MAC/2), 7), one result every four clocks of a 100 MHz clock (25 MS/s). A production test
mode calibrates and shifts out one pass flag per comparator.

The datasheet, in doc/, gives the block diagram, the ports and their rules, the timing, every figure with its
limit, corner, samples, source and run, the area and the plots. This file covers the state of the design, the
verification, the set-up and the files.

## 1 Status

In the CI run of 7b40bd0 (`bash .ci/run` on a clean clone with an empty HOME, section 3) the column converted with
no code error in all ten column runs (five corners, two samples each) with the calcomp's drawn and extracted
layout in every bench, and settled in 26 clocks in all ten, within the settling row's 64 clocks and the stretch
row's 32. The sleep current met its row at ff_hot at both supplies (90.1 nA at 1.62 V, 89.7 nA at 1.98 V), the
drift bench read 0.03 to 0.89 mV against 1 mV (four samples at ff_hot), and the threshold model agreed with the
transistors within 1.46 mV at tt over 8 samples. The offset bench, which drives each positive input as the column
drives the top plate, read 0.48 to 4.55 mV after calibration in all 80 of its runs, but the residual offset row
is not met: an earlier revision's circuits read 5.43 mV at tap 7 of sf_cold with trtol 7 (CI run of 0957db1;
signoff/pending, residual_margin), and inside the whole column comparator 7 still misses 5 mV at ss_cold and
sf_cold in sample 1, by 0.23 and 0.12 mV (5.23 and 5.12 mV; 1.26 to 4.67 mV in the other eight runs), with
comparators 4 and 1 within 2.70 and 2.75 mV (thresholds bench on this revision's circuits before the padding
capacitor's last change, five corners, two samples each, extracted calcomp; Design notes, section 7.20;
signoff/pending, column_thresholds). Running each comparator input on a channel track of its own took comparator
7 there from at most 6.06 mV. The fine pump step away from zero at tap 1 and +0.2 V of trim reads 2.39 mV
against 3.1 mV at ss_cold, energy per conversion is 14.68 pJ against 8 pJ, and the fine pump step referred to the
input is not met. That run ended SIGNOFF FAIL for the column, because the drift row, listed in signoff/pending
since it read 1.02 mV, now held; the row has since left the list, so that everything that fails in that run is
listed there, and no whole CI run has been made since (section 3). Only a last line of SIGNOFF PASS is signed off.

The whole CI run of 7b40bd0 took 77 minutes on this 8-core machine, within CI's limit of 120 and the 90 asked of
it here, but the last landing before it (19cbdee, with 9f7edd5's circuits and benches) passed CI in 5646 s, 94
minutes, on the machine that judges CI, past the 90 (signoff/pending, ci_time).
signoff/pending lists every row and part that is not met, not run or not built, and CI prints it.

## 2 Verification

Every analog bench is a plain ngspice deck under benches/, run by signoff at the corners of the locked limits:
tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high), ff_hot (1.98 V, 70 C, passives low), sf_cold
(1.62 V, 0 C) and fs_hot (1.62 V, 70 C). Rows with samples draw fixed-seed mismatch. The sign-off sets reltol
at 1e-4 with the benches' 0.5 ns step limit, because at the default reltol of 1e-3 and that limit a latch deciding
on a few mV is integrated coarsely enough to decide wrongly (Design notes, sections 6.3 and 6.17). The column,
energy, offset, steps and model block and calibration decks set reltol 1e-3 with a 0.1 ns step limit instead, which
took half the iterations, with the same codes, and thresholds after calibration that mostly stayed within
0.05 mV and otherwise ended a dither step or a few away (section 6.35). The same decks set ngspice's truncation
tolerance to 14 (trtol, or xtrtol in the decks with the sequencer's XSPICE devices), because at that step limit
the truncation test only redid points that the limit already keeps short: 11 to 13 % fewer iterations, offset
thresholds within 0.025 mV and column trims within 0.9 mV (section 6.36). The flip bench sweeps once at each
setting. The column's decks (column, energy, thresholds, sleep and margin), the steps bench and the offset deck
select the KLU solver, which ran them a quarter to a half faster than Sparse (sections 6.31 and 6.35). The column,
thresholds and offset decks add rshunt at 1e13 and damp the trapezoidal rule slightly (xmu 0.45), without which
runs stopped with a collapsed timestep (section 6.15), and the offset deck sets gmin at 1e-11 and checks its
operating point, because with the default gmin KLU's first point broke KCL in some of its runs (section 6.35).
The drift and flip benches and the model's decks stay on ngspice's default Sparse solver: KLU stopped the
model's block and calibration decks with a collapsed timestep and moved the drift figure (sections 6.31 and
6.35). Device bypass is on in every bench but sleep, drift and margin, whose figures it moved (sections 6.26 and
6.27). The benches are listed in the following table.

| Bench | Circuit | Figures |
|---|---|---|
| column | whole column, RTL sequencer through d_cosim, wake-up, calibration, 23 conversions covering MAC 0 to 16, weights written through the port while converting, among them an active row written to its opposite value with the request starting in clock 1 and another in clock 2 | code errors, clocks from wake-up until every comparator has settled, each comparator's trim (hold node against its compensation gate) at the end |
| energy | as column, 17 conversions of MAC 0 to 16 at 25 MS/s, then the synthesised sequencer at transistor level (the kit's cell netlists) in a short deck of its own over the same conversions | energy per conversion from vdd, vpre, vref, vladder and the clock input, a source that takes energy back counted as zero, and the sequencer's own energy |
| sleep | as column, wake low, clock stopped low after 8 clocks, at ff_hot with vdd at 1.62 V and at 1.98 V | current from every source, averaged 3.0 to 3.5 us after the clock stops: 90.1 nA at 1.62 V and 89.7 nA at 1.98 V (CI runs of f063be5, 5a074d8 and ee8f12a, extracted calcomp) |
| offset | ladder, calcomps at taps 1, 4 and 7, hold and bias loads on the other taps; each positive input on a seventh of the top plate driven as the column drives it: precharged to vpre by a scaled precharge switch with its dummy, then lifted by unit capacitors whose bottom plates scaled bitcell drivers take to vref or hold at ground, with one row's share lifted by the bench-side search level through 100 Ohm; each search step a conversion of two clocks | thresholds before calibration (during the hold precharge) and after it, each midway between the closest levels decided high and low of a successive-approximation search (32 mV first stride, each later one 0.55 of the last, the first conversion of each search a warm-up) |
| steps | ladder, calcomps at taps 1, 4 and 7 and the loads on the other taps as in offset, each positive input sampled onto an isolated Ctop / 7 through a transmission gate, hold and bias forced 0.2 V apart each way, a 12-step binary search (64 mV first stride), one coarse and one fine step each way, then one more coarse step towards zero and a second search (36 mV first stride) | pump steps in mV of trim and referred to the input by the local threshold-per-trim slope, threshold at each end (trim reach) |
| drift | ladder, one calcomp at tap 7, hold and bias forced 0.25 V apart, then clocked as in conversion for 20 us with the top plate 10 mV above and below its threshold in turn | threshold change over the 20 us, hold droop, trim droop |
| noise | comparator core, .noise on the first stage frozen at mid-integration (Sparse, since KLU has no noise analysis) | input-referred noise, an estimate |
| flip | ladder, one calcomp at tap 4, uncalibrated, top plate stepped from -15 to +15 mV about its tap over 120 clocks | decision changes, exactly one at each of the two settings: the worse of the two sweeps is printed |
| thresholds | run by `make thresholds`, outside CI: as column, with the bench clock through a kit clkbuf_4, 2 fF on each decision and a 302 fF MIM plate on the top net driven through 100 Ohm to a bench-side search level while share is high and to ground while it is low; after calibration 36 conversions hold MAC 14, 8 and 2 in turn, one step each of a 12-step successive-approximation search (32 mV first stride at the top plate, each later one 0.55 of the last, the first step a warm-up outside the bracket), at five corners with two samples each | thresholds of comparators 7, 4 and 1 after calibration (top plate less tap just before the comparator clock, midway between the closest steps decided high and low) and the largest of them |
| margin | whole column without the sequencer, comparators held in reset, a wake-up of 16 clocks with hpre high, phases and row inputs from bench sources, weights set by .ic, 17 conversions of MAC 0 to 16 | smallest distance of a top-plate level from its tap at the end of clock 1, gain from a straight line through the levels |
| model | command: block runs of the extracted calcomp at taps 1, 4 and 7 (threshold searches at forced trims, null trim, pump steps, frozen first stage with .noise, hold leakage), the threshold model fitted on them, and a calibration transient of the offset bench's schedule with each positive input sampled onto an isolated Ctop / 7 through a transmission gate (signoff/pending, model_drive) | largest difference of post-calibration thresholds, model against transistors, and the fitted parameters |
| sequencer | command: the self-checking SystemVerilog bench and the reset test in Icarus | failed checks, outputs unknown after reset |
| flow | command: the sequencer through the kit's stock OpenROAD flow (sky130_fd_sc_hd), timed at the slow and fast Liberty corners with a 5 % derate | setup and hold slack, routing, DRC, antenna, slew and capacitance violations, flops clocked while converting |

The references reach every analog bench through 10 Ohm with 100 pF at the port (benches/references.inc). The
settling rule is the one of the production test: a comparator has settled at the last decision of the first
window of eight decisions from which every later window holds at least two reversals, counted in clocks from
wake rising. A comparator that reverses twice within its first eight calibration decisions settles at 26
clocks, the earliest count the rule allows, and a window with fewer than two reversals (seven equal decisions
in a row, or four one way and four back) at any point of calibration moves the figure (Design notes, section
6.16). The model's distribution of settling clocks over many mismatch draws is in the Code error rate
document.

The calibrated comparator also has a configuration of its own, signoff/calcomp.toml, of kind analog: its
layout (build/gds/calcomp.gds from layout/calcomp.py, `make layout`) passes DRC in Magic and KLayout and LVS in
netgen there, and the delay bench (benches/calcomp_delay.sp) simulates the extracted cell at tt, ss_cold and
ff_hot. The column's configuration names the same layout, so every bench of the column simulates the calcomp's
extracted netlist (capacitance only).

Four planted faults, each a patch under tests/faults/ that signoff applies to a copy, show that the rows can
fail. Each is aimed at the shortest bench that catches it.

| Fault | Slip | Caught by |
|---|---|---|
| ladder_enable_tied_on | the ladder's enable switch tied on | sleep_current (sleep bench, ff_hot at 1.62 and 1.98 V) |
| fine_plate_doubled | one fine pump plate drawn at twice its area, which the model's fitted fine step follows | pump_fine_step_max (steps bench) |
| sequencer_window_one_early | the reversal window of the test mode opened one decision early | sequencer_bench |
| pair_via_on_partner | the via of each lengthened pair stub put at the stub's end, on the partner's track | LVS of the calcomp configuration |

## 3 Set-up and tests

The project needs the tools of this machine kind: ngspice 45 with XSPICE and its ivlng d_cosim shim, Icarus
Verilog 13, Python 3.11, Magic, netgen and KLayout (for the calcomp's DRC, LVS and extraction), Yosys and
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (for the sequencer's flow and gate netlist), the sky130A
PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine. The first runs the whole column at the typical corner, the
second runs the tests that CI runs (pytest on the project's own code, then `signoff run` on each configuration
in signoff/).

    make column
    make test

`bash .ci/run` installs the system packages that it uses and then runs `make test`. The set-up makes a Python
virtual environment in build/venv with numpy, scipy, pytest, matplotlib (for the datasheet plots) and gdstk (for
the layout), builds the sequencer for Icarus, synthesises it for the energy bench's gate-level deck
(`make gates`, about 10 s) and draws the calcomp (`make layout`). `make error-rate` runs the threshold model
over mismatch draws and input patterns at every corner, outside CI (Code error rate document), `make flow` runs
the sequencer's flow alone, and `make crossings` runs the short benches once at the crossings of the
specification's ranges that the locked corners leave out (Crossings document).

The whole CI run of commit 7b40bd0 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, from 03:27 UTC)
took 77 minutes (4636 s), within CI's limit of 120 minutes: SIGNOFF PASS for the calcomp, and SIGNOFF FAIL for the
column, whose only failure not in signoff/pending was that pending list's drift row, which the run met (0.89 mV
against 1 mV); that row has since been removed, and no whole CI run has been made since. The planted faults were all
caught. Its benches, each run on one core with every core busy, are given in the following table.

| Bench | Runs | Each | Run minutes |
|---|---|---|---|
| column | 10 (5 corners, 2 samples) | 14.2 to 15.7 min | 149 |
| energy | 1 (tt) | 24.1 min, the column deck and then the gate-level deck | 24 |
| drift | 4 (ff_hot, tap 7) | 12.2 to 12.5 min | 50 |
| sleep | 2 (ff_hot, 1.62 and 1.98 V) | 8.6 to 12.2 min | 21 |
| model | 8 (tt) | 7.7 to 9.3 min | about 68 |
| sequencer | 1 | seconds | 0 |
| flow | 1 | about 2 min | 2 |
| offset | 80 (5 corners, 16 samples) | 1.5 to 2.8 min | 166 |
| noise | 5 | seconds | 0 |
| flip | 1, two sweeps | 1.8 min | 2 |
| steps | 5 | 1.7 to 1.9 min | 9 |
| margin | 5 | 4.0 to 4.8 min | 22 |
| planted faults | 3 (steps at 5 corners; sleep at 2 supplies; sequencer bench), all caught | steps 1.4 to 1.7 min, sleep 8.4 and 10.4 min, the sequencer bench seconds; 627 s of wall time | 27 |

The spec runs of the CI run of 9f7edd5 took 487 run minutes on eight cores and 63 minutes of wall time; those of
7b40bd0 about 510 run minutes and 66 minutes (3954 s).
In both, most of the planted faults' time is the two sleep runs of ladder_enable_tied_on. A run's cost is its number of Newton iterations, set by
three to seven comparators regenerating at their thresholds and running their pump sequences in every
calibration clock, times each extracted calcomp's 198 transistors (sections 6.29, 6.35 and 6.36). In the CI run of
9f7edd5 the ten column runs and 80 offset runs that the locked corners and samples fix took 315 of the 487 run
minutes, and in that of 7b40bd0 315 of about 510. The CI run of
ee8f12a, with the same decks, took 82 minutes here (558 run minutes, every bench slower), and the CI run of
0957db1, at trtol 7, took 96 minutes here (645 run minutes, 12.3 minutes of faults). `make column`, the main job,
took 44 minutes on an earlier machine with nothing else running (both tt samples side by side, commit 9a1aed7,
before the faster settings); its two tt runs took about 16 minutes each (signoff sim at this revision's
settings, with other runs sharing the machine).

## 4 Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block (bitcell, column_switch, ladder, comparator, calibration, calcomp) and the column |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's OpenROAD flow settings, constraints, run and timing scripts |
| benches/ | ngspice benches, the stimulus generator, the column rig and the model's decks |
| sizing/ | gm/ID and delay sweeps and their tables |
| layout/ | the calcomp's layout scripts (gdstk): the cell and its comparator core |
| crossings/ | the configuration of the crossings, outside CI |
| wesmar/ | the threshold model, the error rate, the gate netlist writer and the measurements that the benches use |
| signoff/ | the sign-off configurations (column, calcomp), the locked limits and the pending list |
| tests/ | pytest cases of the measurements, model and scripts, their inputs, the sequencer's bench and reset test, and the planted faults |
| doc/ | the datasheet, the design review table, the design notes, the code error rate, the crossings and the plots with their generators |

## 5 Open items

Every row and part of the specification that is not met or not built yet is listed in signoff/pending, which
CI prints.
