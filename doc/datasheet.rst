.. ---------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the Wesmar column
.. ---------------------------------------------------------------------------

Wesmar compute-in-memory column
===============================

1 Description
-------------

Wesmar is an analog and mixed-signal IP block on SKY130 for wearable biosignal
chips. It is one 16-row charge-domain compute-in-memory column with a 3-bit
flash read-out. Each row stores a one-bit weight in a 6T cell, and the column
computes the dot product (MAC, 0 to 16) of the weights with 16 one-bit row
inputs as charge on one shared top plate. Seven double-tail latch comparators
compare the top plate with the taps of a res_high_po ladder, and each one nulls
its own offset with a charge-pump calibration at every wake-up. The code is
min(floor(MAC/2), 7), one result every four clocks of a 100 MHz clock
(25 MS/s). A production test mode calibrates and shifts out one pass flag per
comparator.

Each comparator compares the floating top plate with its own copy of its tap,
a 655 fF capacitor (the top plate's share, Ctop / 7) that samples the tap with
the top plate's precharge and floats with it. In calibration both inputs sit
on such copies, sampled while the comparator is in reset. The copies are MIM
capacitors to ground, while the top plate reaches most of its capacitance
through the bitcells' drivers, so the charge that the input gates draw as the
comparator fires would move the two differently in the two modes. Four
fingers at the ends of the input quads, driven through an nfet from the
comparator clock, return that charge as it is drawn, so that calibration
nulls the offset that conversion sees. The pump moves the hold capacitor and the gate
capacitor of the other compensation device by equal and opposite packets, so
the compensation pair's common mode stays on the tap.

2 Block diagram
---------------

The column contains the following blocks. The comparator clock is the bench
clock gated by a sky130_fd_sc_hd__dlclkp cell at transistor level, and the
phase and control signals reach the blocks through sky130_fd_sc_hd buffers.

::

   x[15:0]  wl/wdata/wen  test                 vpre      vladder = vpre + vref
      |         |          |                    |             |
      |   +-----v----------v-+  wordline[15:0] +-v-------------v-+
      |   |                  |-------------+   |  ladder, 36 x   |
      |   |    sequencer     |  pre, share |   |  res_high_po    |
      |   |                  |------+      |   +-+--+--+--+--+--++
      |   |                  |clk_en|      |     |  |  |  |  |  |  tap1..tap7
      |   +--^-------+-------+      |      |     |  |  |  |  |  |
      |      |       |  cal, hpre, coarse, |     |  |  |  |  |  |
      |  dec[7:1]    |  sleep, ladder_off  |     v  v  v  v  v  v  (one each)
      |      |       v              |      |  +---------------------+
      +------|--> 16 bitcells ------+------+->|  7 calcomp          |
             |   (6T, NAND3,          top     |  comparator + pump  |
             |    driver, Cu)        plate -->|  calibration +      |
             |   column_switch                |  sleep header       |
             +--------------------------------+---------------------+
   code[2:0], valid, ready, tdo <- sequencer

3 Ports
-------

The column has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.8 V (1.62 to 1.98 V), 0 V
     - core supply and ground
   * - vpre
     - reference
     - 0.6 V through 10 Ohm, 100 pF at the port
     - top-plate precharge, ladder bottom, takes the ladder current back
   * - vref
     - reference
     - 1.0 V through 10 Ohm, 100 pF at the port
     - bottom-plate drive, charge drawn in the first nanosecond of clock 1
   * - vladder
     - reference
     - vpre + 1.0 V through 10 Ohm, 100 pF at the port
     - ladder top, a second VREF source stacked on vpre
   * - clk
     - input
     - vdd
     - 100 MHz clock
   * - rst_n
     - input
     - vdd
     - asynchronous reset of the sequencer
   * - wake
     - input
     - vdd
     - 1 calibrates and then converts, 0 sleeps
   * - x[15:0]
     - input
     - vdd
     - row inputs, stable from clock 1 to clock 3 of a conversion
   * - wl[15:0], wdata, wen
     - input
     - vdd
     - weight write request, one row at a time
   * - test
     - input
     - vdd
     - production test mode, read once per wake-up in the clock in which sleep
       falls
   * - code[2:0], valid
     - output
     - vdd
     - result and its strobe, one per four clocks
   * - ready
     - output
     - vdd
     - calibration finished
   * - tdo
     - output
     - vdd
     - pass flags of the test mode, one per clock, comparator 1 first, low at
       every other time

Each reference reaches its port through 10 Ohm of source and wiring and is
decoupled there by 100 pF, and the testbenches feed it so. The top plate's
final level depends on VREF at the end of clock 1, so VREF must recover within
that clock to well under 1 mV. The design allows for 2 pC drawn from VREF,
which droops 100 pF by 20 mV and recovers with a time constant of 1 ns to about
3 uV by the end of the clock. A source of more resistance, or a larger
capacitor that slows the recovery, must still bring the droop below 0.1 mV
within 9 ns. The ladder current of about 48 uA drops 0.5 mV in each of the vpre
and vladder resistances, which shortens the ladder by 0.1 % and lowers tap 7 by
0.7 mV against the top plate, well inside the gain budget.

The following rules apply at the ports.

- Sleep. The clock must keep running for 8 clocks after wake falls and is then
  stopped low. It must be restarted at least 2 clocks before wake rises. The
  sequencer sees wake through two synchroniser flops and is asleep within 3
  clocks of wake falling.
- Awake time. Calibration happens only at wake-up, and the hold capacitors
  droop afterwards. Wake must not stay high for longer than 20 us, the window
  over which the drift row is verified. Taking wake low and high again
  recalibrates the column.
- Writes. While the column is converting, wl, wdata and wen must be held
  stable for five clocks per write. The write is carried out in clock 0 of a
  conversion, when every bottom plate is grounded. While waking, calibrating
  or shifting out the test flags it is carried out at once. A request while
  asleep is ignored.
- Test. test has no synchroniser. It must be set before wake rises and held
  until sleep has fallen, 3 clocks after wake rises. A change after that takes
  effect at the next wake-up.

4 Timing
--------

A conversion takes four clocks.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Clock
     - Action
   * - 0
     - top plate precharged to VPRE (released on the falling edge),
       comparators in reset, pending write carried out
   * - 1
     - row drivers enabled, the top plate settles for a whole clock
   * - 2
     - comparator clock high, decisions latched
   * - 3
     - code captured, valid high, row drivers released

At wake-up the sleep headers close and the ladder is enabled at once. The hold
capacitors are precharged from their taps for 16 clocks, and calibration then
runs for 64 clocks with one decision per clock, the first 16 with the coarse
pump step. In reset and sleep the hold switches stay closed, so the hold
capacitors, the capacitors on the compensation gates and the tap copies follow
their taps down to VPRE with the ladder. The ladder's enable switch, a
pfet_01v8_hvt between vladder and the top of the string, is then off with its
gate at vdd, only 20 mV above vladder at the lowest supply. The pump's
direction and coarse latches open only while the pump nodes are parked in
calibration, so no pump plate moves outside calibration.

Under test the wake-up runs as in normal mode and then shifts out the pass
flags before conversions start. A comparator passes if its last eight
calibration decisions (57 to 64) change direction at least twice; the change
from decision 56 into that window is not counted. The clocks in the following
table are counted from the clock in which sleep falls.

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - Clock
     - Normal
     - Test
   * - 0 to 15
     - hold precharge
     - hold precharge
   * - 16 to 79
     - calibration, first 16 clocks coarse
     - calibration, reversals counted over decisions 57 to 64
   * - 80 to 86
     - ready high, conversions from clock 80
     - tdo carries the flag of comparator k in clock 79 + k, to be sampled on
       the rising edge that ends that clock; writes are carried out at once
   * - 87
     - converting
     - ready rises, clock 0 of the first conversion, tdo low from here
   * - first valid
     - 83
     - 90

5 Performance
-------------

The figures below come from the following runs, and each row names its own.
Every bench runs with ngspice's device bypass except the sleep, drift and
margin benches, whose figures bypass moved (Design notes, sections 6.26 and
6.27).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What it is
   * - CI, 7b40bd0
     - `bash .ci/run` on a clean clone of commit 7b40bd0 with an empty HOME
       (`signoff run` on each configuration at the corners and seeds of the
       locked limits), whole (README, section 3), on this revision's
       circuits and settings: the column, energy, offset, steps and model
       transients at reltol 1e-3 with trtol 14 and a 0.1 ns step limit
       (Design notes, sections 6.35 and 6.36). The calcomp ended SIGNOFF
       PASS; the column ended SIGNOFF FAIL only because its drift row, then
       listed in signoff/pending, was met; that row has since left the list.
   * - CI, 9f7edd5
     - the CI run of commit 9f7edd5, before each comparator input got a
       channel track of its own and the padding capacitor grew to 5.14 um
   * - CI, 0957db1
     - the CI run of commit 0957db1, on this revision's circuits, with
       those transients at trtol 7
   * - CI, 5a074d8
     - the CI run of commit 5a074d8, on this revision's circuits, with
       those transients at trtol 7 and the steps bench at reltol 1e-4 and
       0.5 ns
   * - CI, f063be5
     - `bash .ci/run` on a clean clone of commit f063be5 with an empty HOME
       (`signoff run` on each configuration at the corners and seeds of the
       locked limits), whole, on this revision's circuits at reltol 1e-4,
       with the offset deck on KLU with rshunt and node sets, on which 8 of
       the 80 offset runs found a broken operating point (Design notes,
       sections 6.31 and 6.35); it took 135 minutes.
   * - CI, a2e72f4
     - the CI run of commit a2e72f4, before the kick fingers, the wider
       compensation pair, the hvt ladder enable and the 4.96 um Cpad, with
       the offset bench driving each positive input through a transmission
       gate onto an isolated Ctop / 7
   * - CI, e528ef3
     - the CI run before that, on the same circuits as a2e72f4, with the
       offset bench's search after calibration started from 8 mV and the
       margin bench run with bypass
   * - sim
     - `signoff sim signoff/wesmar.toml BENCH` at the corners and samples
       named, on this revision's circuits and settings, outside CI
   * - error rate
     - `make error-rate` on the threshold model (Code error rate document)

In the column's configuration every bench simulates the calcomp's drawn
layout, extracted with capacitance only, and the other blocks from their
schematics with estimated wire loads ("extracted" below), with the RTL
sequencer in the loop through ngspice's d_cosim and Icarus where the bench
has it. "5 corners" means tt, ss_cold, ff_hot, sf_cold and fs_hot. The rows
of the specification are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 14 16 8

   * - Row
     - Limit
     - Figure
     - Corners, samples
     - Source, run
     - State
   * - Code errors over the 17 MAC values after calibration, typical corner
     - 0
     - 0 in both samples (23 conversions each)
     - tt, 2 samples
     - extracted, CI 7b40bd0
     - met
   * - Code errors over the 17 MAC values after calibration, every corner
     - 0
     - 0 in all ten runs (23 conversions each)
     - 5 corners, 2 samples each
     - extracted, CI 7b40bd0
     - met
   * - Clocks from wake-up until all seven comparators have settled
     - at most 64
     - 26 in all ten runs
     - 5 corners, 2 samples each
     - extracted, CI 7b40bd0
     - met
   * - Settling within 32 clocks (stretch)
     - at most 32
     - 26 in all ten CI runs; in the threshold model one draw in 2000 at ss_cold settled at 77 clocks (signoff/pending, model_settle)
     - 5 corners, 2 samples each; model over 2000 draws
     - extracted, CI 7b40bd0; error rate
     - met in CI; the model over noise settles later (model_settle)
   * - Energy per conversion at 25 MS/s, reference currents included
     - at most 8 pJ
     - 14.68 pJ: column 12.17 pJ, sequencer at gate level 2.51 pJ
     - tt
     - column extracted and sequencer at gate level, CI 7b40bd0
     - not met
   * - Offset drift over 20 us after calibration, input-referred, trim forced to 0.25 V
     - at most 1 mV
     - 0.513, 0.029, 0.894 and 0.115 mV at tap 7 in samples 1 to 4 (1.021 mV in sample 3 before the inputs' own channel tracks; Design notes, sections 4.24 and 7.20)
     - ff_hot, 4 samples (tap 7)
     - extracted, CI 7b40bd0
     - met
   * - Sleep current, ladder off and weights held
     - at most 200 nA
     - 90.1 nA at 1.62 V, 89.7 nA at 1.98 V
     - ff_hot, vdd 1.62 and 1.98 V
     - extracted, CI 7b40bd0
     - met
   * - Post-calibration thresholds at taps 1, 4 and 7, model against transistors on the same seeds
     - at most 3 mV
     - 0.36 to 1.46 mV
     - tt, 8 samples
     - model against extracted, CI 7b40bd0
     - met
   * - Failed checks of the self-checking sequencer bench
     - 0
     - 0
     - one run
     - RTL in Icarus, CI 7b40bd0
     - met
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - one run
     - RTL in Icarus, CI 7b40bd0
     - met
   * - Worst setup slack after routing, slow corner (ss, 100 C, 1.60 V), 5 % derate
     - at least 0
     - 0.795 ns
     - one run
     - routed netlist, flow bench, CI 7b40bd0
     - met
   * - Worst hold slack after routing, fast corner (ff, -40 C, 1.95 V), 5 % derate
     - at least 0
     - 0.128 ns
     - one run
     - routed netlist, flow bench, CI 7b40bd0
     - met
   * - Routing, DRC, antenna, slew and capacitance violations after the flow
     - 0
     - 0 (257 cells, 60 flops, 8 of them clocked while converting)
     - one run
     - routed netlist, flow bench, CI 7b40bd0
     - met
   * - Largest residual offset after calibration at taps 1, 4 and 7
     - at most 5 mV
     - 0.63 to 3.37 (tt), 0.55 to 3.32 (ss_cold), 0.57 to 3.54 (ff_hot), 0.69 to 4.55 (sf_cold, tap 7 of sample 15), 0.48 to 2.32 mV (fs_hot), each positive input driven as the column drives the top plate; the end point of the dither follows numerical differences (signoff/pending, residual_margin)
     - 5 corners, 16 samples each
     - extracted, CI 7b40bd0
     - not met: 5.43 mV at tap 7 of sf_cold, sample 13, with trtol 7 (CI 0957db1); inside the whole column comparator 7 fails 5 mV at ss_cold and sf_cold (column_offset_residual below)
   * - Largest uncalibrated offset at the same taps (printed beside the residual)
     - printed
     - 0.51 to 8.14 (tt), 1.49 to 8.66 (ss_cold), 2.34 to 9.67 (ff_hot), 0.85 to 12.31 (sf_cold), 1.70 to 9.27 mV (fs_hot)
     - 5 corners, 16 samples each
     - extracted, CI 7b40bd0
     - printed
   * - Input-referred noise, rms, estimated from .noise (stretch)
     - at most 1 mV
     - 0.363 (ss_cold) to 0.469 mV (ff_hot), 0.410 mV at tt
     - 5 corners
     - comparator core schematic, an estimate, CI 7b40bd0
     - met

The project's own rows hold the parts of the design that the specification's
rows rest on. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 14 16 8

   * - Row
     - Limit
     - Figure
     - Corners, samples
     - Source, run
     - State
   * - Decision changes of one calcomp swept across its threshold (a simulator setting)
     - exactly 1
     - 1 at reltol 1e-4 and 0.5 ns, 1 at reltol 1e-3, trtol 14 and 0.1 ns
     - tt
     - extracted, CI 7b40bd0
     - met
   * - Smallest and largest coarse pump step over +-0.2 V of trim, mV of trim
     - 13.2 to 45.6
     - 17.97 (ss_cold) to 31.50 mV (tt)
     - 5 corners
     - extracted, CI 7b40bd0
     - met
   * - Smallest and largest fine pump step over +-0.2 V of trim, mV of trim
     - 3.1 to 9.2
     - 2.39 (ss_cold, the fine step away from zero at tap 1 and +0.2 V of trim), 3.19 (sf_cold) to 8.59 mV (ff_hot) elsewhere
     - 5 corners
     - extracted, CI 7b40bd0
     - not met at ss_cold
   * - Largest fine pump step referred to the input, over +-0.2 V of trim
     - at most 2 mV
     - 7.65 (tt), 5.66 (ff_hot), 7.66 mV (fs_hot); no figure at ss_cold and sf_cold, where a threshold did not follow the last step
     - 5 corners
     - extracted, CI 7b40bd0
     - not met
   * - Smallest threshold shift at +-0.2 V of trim (trim reach)
     - at least 25.8 mV
     - 28.40 (tt), 28.82 (ss_cold), 28.17 (ff_hot), 30.01 (sf_cold), 30.21 mV (fs_hot), less than twice the largest uncalibrated offset (signoff/pending, trim_reach_twice)
     - 5 corners
     - extracted, CI 7b40bd0
     - met
   * - Smallest distance of a MAC level from its tap before the decision
     - at least 17.8 mV
     - 26.84 (tt), 17.92 (ss_cold), 17.91 (ff_hot), 24.58 (sf_cold), 27.03 mV (fs_hot); 17.796 mV at ff_hot in CI e528ef3 with device bypass
     - 5 corners
     - extracted, CI 7b40bd0
     - met
   * - Decision time of the drawn calcomp at 5 mV overdrive (calcomp configuration)
     - at most 2.5 ns
     - 1.43 (tt), 2.17 (ss_cold), 1.16 ns (ff_hot)
     - tt, ss_cold, ff_hot
     - extracted calcomp, CI 7b40bd0
     - met
   * - Calibrated threshold of comparators 1, 4 and 7 searched inside the whole column (column_offset_residual, outside CI)
     - at most 5 mV
     - comparator 7: 3.08 to 3.62 (tt), 3.65 to 5.23 (ss_cold), 3.46 to 4.67 (ff_hot), 4.58 to 5.12 (sf_cold), 1.26 to 1.79 mV (fs_hot); comparator 4 at most 2.70, comparator 1 at most 2.75 mV
     - 5 corners, 2 samples each
     - extracted calcomp, the thresholds bench corner by corner (signoff sim, 2026-12-30) on this revision's calcomp with the padding capacitor at 4.96 um
     - not met (signoff/pending, column_thresholds)

The threshold model, in its `make error-rate` run before the kick fingers,
which was not run again since (Code error rate document), gave no code error in
1,034,000 conversions at each of the five corners (one-sided 95 % bound
2.9e-6), over 2000 mismatch draws with input noise, from the block runs of 8
samples at tt and 2 at each other corner. Past the 64 clocks of the settling
row, one draw in 2000 settled at 77 clocks at ss_cold, and at fs_hot 12
draws settled late (82 clocks at most) and one never settled, from input
noise that the transistor benches cannot show. At sf_cold the model left
1 % of comparators more than 5.13 mV from their taps after calibration (9.03
mV at most), where the offset bench's 16 samples then read 3.21 mV at most.

In the energy bench of the CI run of 7b40bd0 the column took 12.17 pJ per
conversion (vdd 8.88, vladder 1.93, vref 0.93, clock input 0.43 pJ; vpre
takes energy back, which counts as zero) and the sequencer at gate level
2.51 pJ (vdd 1.68, clock input 0.83), 14.68 pJ in all. In the CI run of a2e72f4, before
the kick fingers, the column took 11.29 pJ and the sequencer at gate level
2.51 pJ (vdd 1.68, clock input 0.83 pJ, synthesised netlist without its
clock tree, about 0.25 pJ below the routed one). The calcomp's own energy in
conversion is 0.839 pJ extracted against 0.371 pJ on its schematic, because
the drawn wiring of sample, sample_b, ready, clk and clk_b moves in every
conversion (Design notes, section 7.16). Eight of the sequencer's 60 flops
see the clock while converting.

The fine pump step referred to the input misses its row at every corner
where it is measured (5.69 to 7.66 mV), towards the +0.2 V end of the trim
range, where the threshold-per-trim slope steepens at tap 1; at ss_cold and
sf_cold the threshold at tap 4 did not follow the last step at -0.2 V, so no
figure was given there. The fine step away from zero at tap 1 and +0.2 V of
trim is 2.42 mV of trim at ss_cold, against 3.1 mV (signoff/pending,
pump_fine_step_min).

6 Area
------

The calcomp is drawn and its size comes from the layout. The column has no
drawn floorplan yet, so its size is an estimate from the drawn calcomp, the
routed sequencer and the devices of the other blocks, given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 26 36 18 20

   * - Block
     - Basis
     - Size
     - Area
   * - calcomp, one
     - drawn (layout/calcomp.py), calcomp configuration's run in the CI run
       of 7b40bd0
     - 305.9 um by 40.7 um
     - 12,445 um2
   * - 7 calcomps
     - stacked in one column
     - 305.9 um by 284.9 um
     - 87,115 um2
   * - sequencer
     - routed by the flow bench at 40 % utilisation (die), CI run of
       e528ef3; its cells take 2,928 um2
     - 85.1 um by 85.1 um
     - 7,246 um2
   * - 16 bitcells
     - estimate: each cell's devices under its 11.1 um Cu plate, 12.6 um
       pitch
     - 12.6 um by 202 um
     - 2,545 um2
   * - ladder
     - estimate: 36 res_high_po units of 2.85 um by 3.8 um with their heads,
       the 240 um hvt enable switch and seven 12.6 um tap capacitors over the
       string
     - 30 um by 50 um
     - 1,500 um2
   * - column switches, Cpad and kit buffers
     - estimate: 12 um precharge switch, 5.14 um Cpad, write driver, 30 kit
       cells
     - 
     - 600 um2
   * - column
     - estimate: the calcomp stack with a strip of 90 um beside it for the
       sequencer, bitcells, ladder and switches
     - 396 um by 285 um
     - about 113,000 um2

The seven calcomps take 77 % of the estimated column, because the drawn
calcomp lays its capacitors in a line beside its logic.

7 Plots
-------

The plots are made by the scripts beside them in doc/ (`make plots` and
`make layout-plot`) from the runs that their captions name.

.. image:: column_codes.png

Codes read at each valid strobe of the column bench against the code of each
conversion's MAC value, at every corner and in both samples (extracted
calcomps, CI run of 7b40bd0).

.. image:: column_calibration.png

Each comparator's trim (hold less bias) over its 64 calibration clocks in the
first sample of each corner, the first 16 with the coarse step (same runs).
At every corner a few comparators still reverse at every clock while
their trim walks by a few tenths of a mV per clock at the end of
calibration; the cause was not traced.

.. image:: offsets.png

Offsets at taps 1, 4 and 7 before calibration and after it, on the
transistors and in the threshold model, in the eight samples of the model
bench at tt (CI run of 7b40bd0), whose transistors' thresholds come from its
calibration transient with each positive input on an isolated Ctop / 7
(signoff/pending, model_drive). The dashed lines are the residual offset
limit.

.. image:: calcomp_layout.png

The calcomp's layout, drawn by layout/calcomp.py with its comparator core
drawn by layout/comparator_core.py. The core (22.2 um by 18.8 um) is placed
and wired by hand, with the input and compensation pairs as common-centroid
quads and the two halves of the latch mirrored about the quads' axis. The
input quads end in the kick-cancelling fingers, which a pass device at the
core's left end feeds from the clock, and a dummy lies on the axis between the
compensation quads. Below the lower row, each comparator input runs to its
switches on a channel track of its own between ground tracks (Design notes,
section 7.20). Magic and KLayout find no DRC error and
netgen matches the layout (signoff run of the calcomp configuration on the
layout shown).


