# Wesmar

Wesmar is an analog and mixed-signal IP block on SKY130 for wearable biosignal chips. It is one 16-row
charge-domain compute-in-memory column with a 3-bit flash read-out. Each row stores a one-bit weight in a 6T
cell, and the column computes the dot product (MAC, 0 to 16) of the weights with 16 one-bit row inputs as
charge on one shared top plate. Seven double-tail latch comparators compare the top plate with the taps of a
res_high_po ladder, and each one nulls its own offset with a charge-pump calibration at every wake-up. The
code is min(floor(MAC/2), 7), one result every four clocks of a 100 MHz clock (25 MS/s).

Each comparator compares the floating top plate with its own copy of its tap, a 655 fF capacitor (the top
plate's share, Ctop / 7) that samples the tap with the top plate's precharge and floats with it, so that both
inputs take the same kickback. In calibration both inputs sit on such copies, sampled while the comparator is
in reset. The pump moves the hold capacitor and the gate capacitor of the other compensation device by equal
and opposite packets, so the compensation pair's common mode stays on the tap and its trim is nearly linear
over +-0.2 V of gate difference.

## 1 Block diagram

```
   x[15:0]  wl/wdata/wen                      vpre      vladder = vpre + vref
      |         |                              |             |
      |   +-----v------+   wordline[15:0]    +-v-------------v-+
      |   |            |--------------+      |  ladder, 36 x   |
      |   | sequencer  |  pre, share  |      |  res_high_po    |
      |   |  (RTL)     |--------+     |      +-+--+--+--+--+--++
      |   |            | clk_en |     |        |  |  |  |  |  |  tap1..tap7
      |   +--^------+--+        |     |        |  |  |  |  |  |
      |      |      |    cal, hpre, coarse,    |  |  |  |  |  |
      |  dec[7:1]   |    sleep, ladder_off     v  v  v  v  v  v  (one each)
      |      |      v           |     |     +---------------------+
      +------|--> 16 bitcells --+-----+---> |  7 calcomp          |
             |   (6T, NAND3,       top      |  comparator + pump  |
             |    driver, Cu)    plate ---> |  calibration +      |
             |   column_switch              |  sleep header       |
             +------------------------------+---------------------+
   code[2:0], valid, ready, tdo <- sequencer
```

The comparator clock is the bench clock gated by a sky130_fd_sc_hd__dlclkp cell at transistor level. The phase
and control signals reach the blocks through sky130_fd_sc_hd buffers at transistor level.

## 2 Results

Every figure below comes from the column with the calcomp's drawn layout, extracted with capacitance only, in
every bench, the other blocks from their schematics and the RTL sequencer in the loop through ngspice's d_cosim
and Icarus, except where a row names another run. The figures come from `bash .ci/run` on a clean clone of
commit 80fb95f with an empty HOME (`signoff run` at the corners and seeds of the locked limits), which ended
SIGNOFF OPEN: every row that failed is listed in signoff/pending with its reason.

| Row | Limit | Result | Corner, samples | State |
|---|---|---|---|---|
| Code errors over the MAC values, typical corner | 0 | 0 of 23 conversions in both samples | tt, 2 samples | met |
| Code errors over the MAC values, every corner | 0 | 0 in all ten runs | all corners, 2 samples | met |
| Clocks from wake-up to settled | at most 64 | 26 in all ten runs | all corners, 2 samples | met |
| Settling within 32 clocks (stretch) | at most 32 | 26 in all ten runs | all corners, 2 samples | met |
| Residual offset after calibration, taps 1, 4, 7 | at most 5 mV | 0.38 to 2.19 (tt), 0.72 to 2.65 (ss_cold), 0.52 to 2.78 (ff_hot), 0.95 to 3.21 (sf_cold), 0.34 to 2.04 mV (fs_hot) | all corners, 16 samples each | met |
| Uncalibrated offset, same taps | printed | 2.19 to 11.89 (tt), 1.72 to 10.69 (ss_cold), 2.26 to 12.32 (ff_hot), 1.91 to 12.86 (sf_cold), 1.84 to 10.22 mV (fs_hot) | all corners, 16 samples each | printed |
| Offset drift over 20 us, trim forced to 0.25 V | at most 1 mV | 0.003 to 0.551 mV | ff_hot, 4 samples | met |
| Energy per conversion at 25 MS/s | at most 8 pJ | 11.29 pJ (vdd 8.14, vladder 1.93, vref 0.93, clock input 0.30; sequencer's own energy not included) | tt | not met, pending |
| Sleep current | at most 200 nA | 116.9 nA | ff_hot | met |
| Input noise, estimate from .noise | at most 1 mV (stretch) | 0.36 to 0.46 mV rms (comparator core's schematic) | all five corners | met |
| Decision changes of one calcomp swept across its threshold (project row) | exactly 1 | 1 | tt | met |
| Coarse pump step, mV of trim (project rows) | 13.2 to 45.6 | 18.6 to 31.5 | all five corners | met |
| Fine pump step, mV of trim (project rows) | 3.1 to 9.2 | 3.23 (sf_cold) to 8.55 (ff_hot) | all five corners | met |
| Trim reach at +-0.2 V of trim (printed) | printed | 28.7 to 34.9 mV | all five corners | printed |
| Top-plate margin before the decision (project row) | at least 17.8 mV | 26.80 (tt), 17.83 (ss_cold), 17.82 (ff_hot), 22.52 (sf_cold), 25.51 mV (fs_hot) | all five corners | met, at the limit at ss_cold and ff_hot |
| Calcomp decision time at 5 mV, extracted (calcomp configuration) | at most 2.5 ns | 2.14 ns at worst (ss_cold) | tt, ss_cold, ff_hot (calcomp configuration, same CI run) | met |
| Model agreement, sequencer bench and reset, flow | see limits | not built | | pending |

vpre takes 0.04 pJ back in the energy bench, which counts as zero. The calcomp's own energy in conversion is
0.839 pJ extracted against 0.371 pJ on its schematic (scratch deck of one calcomp), because the drawn wiring of
sample, sample_b, ready, clk and clk_b moves in every conversion (Design notes, section 7.16).

![Codes and calibration decisions of the column bench at tt](doc/column_tt.png)

The plot shows the code read at each valid strobe of the column bench at tt in both samples against the code of
its MAC value, and each comparator's decisions over the 64 calibration clocks (both tt samples of the CI run of
80fb95f above, extracted calcomps).
doc/plot_column.py makes it (`make plots`) from the column.dat files of a run.

![Layout of the calibrated comparator](doc/calcomp_layout.png)

The calcomp's layout (305.9 um by 39.3 um, 12023 um2) is drawn by layout/calcomp.py, with the comparator core
drawn by layout/comparator_core.py; doc/plot_layout.py makes the plot (`make layout-plot`). The core (22.2 um
by 18.8 um) is placed and wired by hand, with the input and compensation pairs as common-centroid quads with
dummies and the two halves of the latch mirrored about the quads' axis. The calcomp's switches and pump form
a lower row beside the core, its gates an upper row drawn mirrored about the channel that both rows share,
and every track is assigned by hand in a table that the script checks. The pump capacitors lie under their
switches, and the two tap copies and the hold and bias capacitors lie below the lower row as interleaved
halves. Magic and KLayout find no DRC error and netgen matches the layout (calcomp configuration).

## 3 Ports

The column has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), 0 V | core supply and ground |
| vpre | reference | 0.6 V through 10 Ohm, 100 pF at the port | top-plate precharge, ladder bottom, takes the ladder current back |
| vref | reference | 1.0 V through 10 Ohm, 100 pF at the port | bottom-plate drive, charge drawn in the first nanosecond of clock 1 |
| vladder | reference | vpre + 1.0 V through 10 Ohm, 100 pF at the port | ladder top, a second VREF source stacked on vpre |
| clk | input | vdd | 100 MHz clock |
| rst_n | input | vdd | asynchronous reset of the sequencer |
| wake | input | vdd | 1 calibrates and then converts, 0 sleeps |
| x[15:0] | input | vdd | row inputs, stable from clock 1 to clock 3 of a conversion |
| wl[15:0], wdata, wen | input | vdd | weight write request, one row at a time |
| test | input | vdd | production test mode (not built yet) |
| code[2:0], valid | output | vdd | result and its strobe, one per four clocks |
| ready | output | vdd | calibration finished |
| tdo | output | vdd | serial pass flags of the test mode (held low until the test mode is built) |

Each reference reaches its port through 10 Ohm of source and wiring and is decoupled there by 100 pF, and
the testbenches feed it so. The top plate's final level depends on VREF at the end of clock 1, so VREF must
recover within that clock to well under 1 mV. The design allows for 2 pC drawn from VREF, which droops 100 pF
by 20 mV and recovers with a time constant of 1 ns to about 3 uV by the end of the clock. A source of more
resistance, or a larger capacitor that slows the recovery, must still bring the droop below 0.1 mV within 9 ns.
The ladder current of about 48 uA drops 0.5 mV in each of the vpre and vladder resistances, which shortens the
ladder by 0.1 % and lowers tap 7 by 0.7 mV against the top plate, well inside the gain budget. In a copy of the
column bench at tt (sample 1, schematic) with the ports saved, VREF drooped by at most 4.5 mV (MAC 12) and was
within 2 uV of its level at the end of clock 1, and vpre and vladder sat 0.49 mV above and 0.48 mV below theirs.

The following rules apply at the ports.

- Sleep. The clock must keep running for 8 clocks after wake falls and is then stopped low. It must be
  restarted at least 2 clocks before wake rises. The sequencer sees wake through two synchroniser flops and is
  asleep within 3 clocks of wake falling.
- Awake time. Calibration happens only at wake-up, and the hold capacitors droop afterwards. Wake must not stay
  high for longer than 20 us, the window over which the drift row is verified. Taking wake low and high again
  recalibrates the column.
- Writes. While the column is converting, wl, wdata and wen must be held stable for five clocks per write. The
  write is carried out in clock 0 of a conversion, when every bottom plate is grounded. While calibrating it is
  carried out at once. A request while asleep is ignored.

## 4 Timing

A conversion takes four clocks.

| Clock | Action |
|---|---|
| 0 | top plate precharged to VPRE (released on the falling edge), comparators in reset, pending write carried out |
| 1 | row drivers enabled, the top plate settles for a whole clock |
| 2 | comparator clock high, decisions latched |
| 3 | code captured, valid high, row drivers released |

At wake-up the sleep headers close and the ladder is enabled at once. The hold capacitors are precharged from
their taps for 16 clocks, and calibration then runs for 64 clocks with one decision per clock, the first 16
with the coarse pump step. ready rises after calibration, and the first code is valid 83 clocks after the
sequencer leaves sleep (clock 3 of the first conversion). In reset and sleep the hold switches stay closed, so
the hold capacitors, the capacitors on the compensation gates and the tap copies follow their taps down to
VPRE with the ladder. The pump's direction and coarse latches open only while the pump nodes are parked in
calibration, so no pump plate moves outside calibration.

## 5 Verification

Every bench is a plain ngspice deck under benches/, run by signoff at the corners of the locked limits: tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high), ff_hot (1.98 V, 70 C, passives low), sf_cold (1.62 V,
0 C) and fs_hot (1.62 V, 70 C). Rows with samples draw fixed-seed mismatch. Every bench runs with reltol at
1e-4, because at the default of 1e-3 a latch deciding on a few mV is integrated coarsely enough to decide wrongly
(Design notes, section 6.3); a tenfold tighter reltol moved the offset bench's thresholds by less than 0.09 mV
(section 6.17). The column deck alone damps the trapezoidal rule slightly (xmu 0.45), without which two of its
runs stopped with a collapsed timestep (section 6.15). The benches are listed in the following table.

| Bench | Circuit | Figures |
|---|---|---|
| column | whole column, RTL sequencer through d_cosim, wake-up, calibration, 23 conversions covering MAC 0 to 16, weights written through the port while converting, among them an active row written to its opposite value with the request starting in clock 1 and another in clock 2 | code errors, clocks from wake-up until every comparator has settled, each comparator's trim (hold node against its compensation gate) at the end |
| energy | as column, 17 conversions of MAC 0 to 16 at 25 MS/s | energy per conversion from vdd, vpre, vref, vladder and the clock input, a source that takes energy back counted as zero |
| sleep | as column, wake low, clock stopped low after 8 clocks | current from every source, averaged 3.0 to 3.5 us after the clock stops |
| offset | ladder, calcomps at taps 1, 4 and 7, hold and bias loads on the other taps, positive inputs sampled onto Ctop / 7 through a 4 um lvt transmission gate while the comparator is in reset | thresholds before calibration (during the hold precharge) and after it, by a bench-side binary search |
| steps | as offset, hold and bias forced 0.2 V apart each way, one coarse and one fine step each way, directions set by pushing the top plate | pump steps in mV of trim towards and away from zero at both ends, threshold at each end (trim reach) |
| drift | ladder, one calcomp at tap 4, hold and bias forced 0.25 V apart, then clocked as in conversion for 20 us with the top plate 10 mV above and below its threshold in turn | threshold change over the 20 us, hold droop, trim droop |
| noise | comparator core, .noise on the first stage frozen at mid-integration (Sparse, since KLU has no noise analysis) | input-referred noise, an estimate |
| flip | ladder, one calcomp at tap 4, uncalibrated, top plate stepped from -15 to +15 mV about its tap over 120 clocks | decision changes, exactly one at the sign-off settings |
| margin | whole column without the sequencer, comparators held in reset, a wake-up of 16 clocks with hpre high, phases and row inputs from bench sources, weights set by .ic, 17 conversions of MAC 0 to 16 | smallest distance of a top-plate level from its tap at the end of clock 1, gain from a straight line through the levels |

The references reach every bench through 10 Ohm with 100 pF at the port (benches/references.inc). The settling
rule is the one of the production test: a comparator has settled at the last decision of the first window of
eight decisions from which every later window holds at least two reversals, counted in clocks from wake rising.
A comparator that reverses twice within its first eight calibration decisions settles at 26 clocks, the
earliest count the rule allows. In the ten column runs of this design no comparator made more than five equal
decisions in a row over its 64 calibration clocks and every window held three reversals or more, so each read
26; a window with fewer than two reversals (seven equal decisions in a row, or four one way and four back) at
any point of calibration would have moved the figure (Design notes, section 6.16).

The calibrated comparator also has a configuration of its own, signoff/calcomp.toml, of kind analog: its
layout (build/gds/calcomp.gds from layout/calcomp.py, `make layout`) passes DRC in Magic and KLayout and LVS in
netgen there, and the delay bench (benches/calcomp_delay.sp) simulates the extracted cell at tt, ss_cold and
ff_hot. The column's configuration names the same layout, so every bench of the column simulates the calcomp's
extracted netlist (capacitance only).

## 6 Set-up and tests

The project needs the tools of this machine kind: ngspice 45 with XSPICE and its ivlng d_cosim shim, Icarus
Verilog 13, Python 3.11, Magic, netgen and KLayout (for the calcomp's DRC, LVS and extraction), the sky130A PDK
under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

Two commands do all the set-up on a fresh machine. The first runs the whole column at the typical corner, the
second runs the tests that CI runs (pytest on the project's own code, then `signoff run` on each configuration
in signoff/).

    make column
    make test

`bash .ci/run` installs the system packages that it uses and then runs `make test`. The set-up makes a Python
virtual environment in build/venv with numpy, scipy, pytest, matplotlib (for the datasheet plots) and gdstk (for
the layout), builds the sequencer for Icarus and draws the calcomp (`make layout`). The CI run of 80fb95f
took 6285 s (105 minutes) on 8 cores, within its 120-minute limit but three and a half times the 30 minutes
that the specification aims at (listed in signoff/pending as ci_time). Its benches, each run on one core with
every core busy:

| Bench | Runs | Each | Minutes from the start of the run |
|---|---|---|---|
| column | 10 (5 corners, 2 samples) | 25 to 31 min | 1 to 54, eight runs and then two |
| offset | 80 (5 corners, 16 samples) | 3.2 to 4.9 min | 29 to 77 |
| energy | 1 (tt) | 22 min | 75 to 97, the last bench to end |
| drift | 4 (ff_hot) | 9 min | |
| sleep | 1 (ff_hot) | 7.6 min | |
| margin | 5 | 2.7 to 3.5 min | |
| steps | 5 | 1.9 to 2.2 min | |
| flip | 1 (tt) | 0.8 min | |
| noise | 5 | seconds | |
| planted ladder fault (sleep bench again) | 1 | 7.7 min | 97 to 105, after every bench |

The calcomp configuration took 15 s and the set-up and pytest about 40 s. `make column`, the main job, took
1574 s (26 minutes) on commit 80fb95f's benches, its two tt samples side by side, with one or two other
simulations beside them for about 9 of those minutes. Where the time goes, and why reltol
stays at 1e-4, is in Design notes, section 6.17.

`make crossings` runs the short benches once at the crossings of the specification's ranges that the locked
corners leave out, outside CI (crossings/crossings.toml; results in the Crossings document).

## 7 Files

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block (bitcell, column_switch, ladder, comparator, calibration, calcomp) and the column |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice benches, the stimulus generator and the column rig |
| sizing/ | gm/ID and delay sweeps and their tables |
| layout/ | the calcomp's layout scripts (gdstk): the cell and its comparator core |
| crossings/ | the configuration of the crossings, outside CI |
| wesmar/ | measurements that the benches' post scripts use |
| signoff/ | the sign-off configurations (column, calcomp), the locked limits and the pending list |
| tests/ | pytest cases of the measurements and sizing scripts, their inputs, and the planted faults |
| doc/ | the design review table, the design notes, the crossings and the plots with their generators |

## 8 Open items

Every row and part of the specification that is not met or not built yet is listed in signoff/pending, which
CI prints.
