Wesmar column bench: wake-up, calibration and every MAC value
* ----------------------------------------------------------------------------
* column.sp  Whole column with the RTL sequencer, codes and settling
* ----------------------------------------------------------------------------

.include column_stimulus.inc
.include column_rig.inc

* 100 MHz bench clock with 100 ps edges, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)

* Two column runs on the extracted calcomp stopped on a bench-clock edge with
* the timestep cut to 6.25e-22 s and no node named: tt, sample 1, at 285.05 ns
* without rshunt, and ss_cold, sample 2, at 860.05 ns with it. Gear
* integration carried the first through, and xmu = 0.45 carried both; a
* minimum breakpoint spacing of 10 ps carried neither. xmu below 0.5 mixes a
* little backward Euler into the trapezoidal rule, which damps its ringing,
* and keeps its run time, where Gear took the offset bench twice as long
* (Design notes, section 6.15). rshunt stays: 10 TOhm moves a 1 pF hold node
* by 2 uV in 20 us, hold and bias alike. reltol is 1e-3 with a 0.1 ns step
* limit in place of the configuration's 1e-4 at 0.5 ns: at tt, sample 1, the
* codes and settling stayed the same, the trims moved by 0.6 mV or less, and
* the run took 18.5 min against 27.5 to 35.2 (Design notes, section 6.35).
* The sequencer's XSPICE devices make ngspice take trtol from xtrtol, which
* the control block sets to 14, twice the configuration's 7: at the 0.1 ns
* step limit the truncation test rejected about 2,100 points a run and redid
* them, at 14 about 400, and the run took 13 % fewer iterations with the same
* codes and settling and trims within 0.9 mV, about one fine step (tt,
* samples 1 and 2; Design notes, section 6.36).
.option rshunt=1e13 xmu=0.45 klu reltol=1e-3

.csparam tstop={tstop}

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save clk wake valid code0 code1 code2 xcol.cclk dec1 dec2 dec3 dec4 dec5 dec6 dec7
save xcol.xcomp1.hold xcol.xcomp2.hold xcol.xcomp3.hold xcol.xcomp4.hold
save xcol.xcomp5.hold xcol.xcomp6.hold xcol.xcomp7.hold
save xcol.xcomp1.bias xcol.xcomp2.bias xcol.xcomp3.bias xcol.xcomp4.bias
save xcol.xcomp5.bias xcol.xcomp6.bias xcol.xcomp7.bias
tran 0.5n $&tstop 0 0.1n
let cclk = v(xcol.cclk)

* Each comparator's trim: its hold node against the floating gate of its
* compensation partner (MC1). The whole trajectory goes to column.dat for the
* datasheet plot, and the value at the end of the run, in mV, to the log.
* Mismatch moves these where the code counts stay equal.
let d1 = v(xcol.xcomp1.hold) - v(xcol.xcomp1.bias)
let d2 = v(xcol.xcomp2.hold) - v(xcol.xcomp2.bias)
let d3 = v(xcol.xcomp3.hold) - v(xcol.xcomp3.bias)
let d4 = v(xcol.xcomp4.hold) - v(xcol.xcomp4.bias)
let d5 = v(xcol.xcomp5.hold) - v(xcol.xcomp5.bias)
let d6 = v(xcol.xcomp6.hold) - v(xcol.xcomp6.bias)
let d7 = v(xcol.xcomp7.hold) - v(xcol.xcomp7.bias)
wrdata column.dat clk wake valid code0 code1 code2 cclk dec1 dec2 dec3 dec4 dec5 dec6 dec7 d1 d2 d3 d4 d5 d6 d7

let last = $&tstop - 1n
meas tran trim1 find d1 at=$&last
meas tran trim2 find d2 at=$&last
meas tran trim3 find d3 at=$&last
meas tran trim4 find d4 at=$&last
meas tran trim5 find d5 at=$&last
meas tran trim6 find d6 at=$&last
meas tran trim7 find d7 at=$&last
let value = 1e3 * trim1
echo "trim1_mv = $&value"
let value = 1e3 * trim2
echo "trim2_mv = $&value"
let value = 1e3 * trim3
echo "trim3_mv = $&value"
let value = 1e3 * trim4
echo "trim4_mv = $&value"
let value = 1e3 * trim5
echo "trim5_mv = $&value"
let value = 1e3 * trim6
echo "trim6_mv = $&value"
let value = 1e3 * trim7
echo "trim7_mv = $&value"
.endc
