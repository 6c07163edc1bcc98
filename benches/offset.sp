Wesmar offset bench: thresholds at taps 1, 4 and 7 before and after calibration
* ----------------------------------------------------------------------------
* offset.sp  Calibrated comparator thresholds and pump steps
* ----------------------------------------------------------------------------

.include search.inc

* ============================================================================
* Schedule
* ============================================================================

* Clock k rises at edge(k). The sequencer's outputs move 0.3 ns after a rising
* edge, as a flop's would.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}

* Update pulses sit 6 ns after each rising edge, once the clock has fallen and
* the output latch holds the decision. A decision near the threshold can take
* more than a nanosecond to regenerate, so an earlier window reads it half made.
* search_area is the pulse's area (1 ns flat, 0.1 ns edges).
.param search_area = 1.1n

* Searches: first clock, last clock and first stride
*   before        2 ..  13  32 mV   hold precharged to the tap
*   after        82 ..  93  32 mV   after 64 clocks of calibration
*   upper        96 .. 107  32 mV   hold forced to tap + 0.03 V
*   upper_coarse 110 .. 117  16 mV   after one coarse step (clock 108)
*   upper_fine   120 .. 127  16 mV   after one fine step (clock 118)
*   lower       130 .. 141  32 mV   hold forced to tap - 0.125 V
*   lower_coarse 144 .. 151  16 mV   after one coarse step (clock 142)
*   lower_fine   154 .. 161  16 mV   after one fine step (clock 152)
.param wide = 32m narrow = 16m

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}
vvpre     vpre     0    {vpre}
vvladder  vladder  vpre {vref}
venable   enable_b 0    0

* ============================================================================
* Sequencer signals through a 500 Ohm source impedance, 100 ps edges
* ============================================================================

vclk      clk_src    0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk      clk_src    clk 500
vhpre     hpre_src   0 pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre     hpre_src   hpre 500
vcal      cal_src    0 pwl(0 0
+   {late(16)}  0 {late(16)+0.1n}  {vdd} {late(80)}  {vdd} {late(80)+0.1n}  0
+   {late(108)} 0 {late(108)+0.1n} {vdd} {late(109)} {vdd} {late(109)+0.1n} 0
+   {late(118)} 0 {late(118)+0.1n} {vdd} {late(119)} {vdd} {late(119)+0.1n} 0
+   {late(142)} 0 {late(142)+0.1n} {vdd} {late(143)} {vdd} {late(143)+0.1n} 0
+   {late(152)} 0 {late(152)+0.1n} {vdd} {late(153)} {vdd} {late(153)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0
+   {late(16)}  0 {late(16)+0.1n}  {vdd} {late(32)}  {vdd} {late(32)+0.1n}  0
+   {late(108)} 0 {late(108)+0.1n} {vdd} {late(109)} {vdd} {late(109)+0.1n} 0
+   {late(142)} 0 {late(142)+0.1n} {vdd} {late(143)} {vdd} {late(143)+0.1n} 0)
rcoarse   coarse_src coarse 500
vsleep    sleep_src  0 0
rsleep    sleep_src  sleep 500

* ============================================================================
* Ladder and the seven comparators
* ============================================================================

xladder   vpre vladder enable_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder

xcomp1    top1 tap1 clk cal hpre coarse sleep out1 vdd 0 calcomp
xcomp4    top4 tap4 clk cal hpre coarse sleep out4 vdd 0 calcomp
xcomp7    top7 tap7 clk cal hpre coarse sleep out7 vdd 0 calcomp

* Estimated load of a decision buffer and its wire
cout1     out1 0 3f
cout4     out4 0 3f
cout7     out7 0 3f

* Taps 2, 3, 5 and 6 carry their comparators' hold capacitors (1 pF) and input
* gates as passive loads, so the ladder settles as in the column. The hold
* capacitors stay on the taps through calibration too, which slows the
* ladder more than the column's switched ones do.
xhold2    tap2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold3    tap3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold5    tap5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold6    tap6 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cgate2    tap2 0 20f
cgate3    tap3 0 20f
cgate5    tap5 0 20f
cgate6    tap6 0 20f

* ============================================================================
* Search sources
* ============================================================================

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v =
+   (v(clock) >= 2   && v(clock) <= 13  ? wide   * pow(0.5, v(clock) - 2)   : 0) +
+   (v(clock) >= 82  && v(clock) <= 93  ? wide   * pow(0.5, v(clock) - 82)  : 0) +
+   (v(clock) >= 96  && v(clock) <= 107 ? wide   * pow(0.5, v(clock) - 96)  : 0) +
+   (v(clock) >= 110 && v(clock) <= 117 ? narrow * pow(0.5, v(clock) - 110) : 0) +
+   (v(clock) >= 120 && v(clock) <= 127 ? narrow * pow(0.5, v(clock) - 120) : 0) +
+   (v(clock) >= 130 && v(clock) <= 141 ? wide   * pow(0.5, v(clock) - 130) : 0) +
+   (v(clock) >= 144 && v(clock) <= 151 ? narrow * pow(0.5, v(clock) - 144) : 0) +
+   (v(clock) >= 154 && v(clock) <= 161 ? narrow * pow(0.5, v(clock) - 154) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)

* Restarts before the searches after calibration and after each forced hold
vrestart  restart 0 pwl(0 0
+   {edge(80)+0.5n}  0 {edge(80)+0.6n}  1 {edge(81)+5n}  1 {edge(81)+5.1n}  0
+   {edge(94)+0.5n}  0 {edge(94)+0.6n}  1 {edge(95)+5n}  1 {edge(95)+5.1n}  0
+   {edge(128)+0.5n} 0 {edge(128)+0.6n} 1 {edge(129)+5n} 1 {edge(129)+5.1n} 0)
vstart    start 0 pwl(0 0 {edge(90)} 0 {edge(90)+1n} -25m {edge(120)} -25m {edge(120)+1n} 20m)

* Hold forced to tap + 0.03 V, then to tap - 0.125 V, by an ideal bench-side
* source, while calibration is off
vforce    force 0 pwl(0 0
+   {edge(94)+0.5n}  0 {edge(94)+0.6n}  1 {edge(95)+5n}  1 {edge(95)+5.1n}  0
+   {edge(128)+0.5n} 0 {edge(128)+0.6n} 1 {edge(129)+5n} 1 {edge(129)+5.1n} 0)
vlift     lift  0 pwl(0 30m {edge(120)} 30m {edge(120)+1n} -0.125)
bforce1   0 xcomp1.hold i = 1m * v(force) * (v(tap1) + v(lift) - v(xcomp1.hold))
bforce4   0 xcomp4.hold i = 1m * v(force) * (v(tap4) + v(lift) - v(xcomp4.hold))
bforce7   0 xcomp7.hold i = 1m * v(force) * (v(tap7) + v(lift) - v(xcomp7.hold))

bthr1     thr1 0 v = v(top1) - v(tap1)
bthr4     thr4 0 v = v(top4) - v(tap4)
bthr7     thr7 0 v = v(top7) - v(tap7)

xsearch1  tap1 out1 gate update restart start level1 guard1 vdd search
xsearch4  tap4 out4 gate update restart start level4 guard4 vdd search
xsearch7  tap7 out7 gate update restart start level7 guard7 vdd search

* Sampling switches open 1 ns before each rising edge, so that the top plate
* share floats through the decision and keeps its kickback. They are 4 um lvt
* gates, 1.2 kOhm at 1.0 V and tt (own operating point), 0.4 ns into Ctop / 7,
* so that each level settles within its 5.9 ns window and the share keeps no
* memory of the level before. A 1 um standard-Vt gate is 20 kOhm there.
vsample   sample   0 pulse(0 {vdd} {edge(0)+3n}  0.1n 0.1n 5.9n {period})
vsample_b sample_b 0 pulse({vdd} 0 {edge(0)+3n}  0.1n 0.1n 5.9n {period})

rplate1   level1 feed1 100
xsn1      top1 sample   feed1 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp1      top1 sample_b feed1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare1   top1 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

rplate4   level4 feed4 100
xsn4      top4 sample   feed4 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp4      top4 sample_b feed4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare4   top4 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

rplate7   level7 feed7 100
xsn7      top7 sample   feed7 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp7      top7 sample_b feed7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare7   top7 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save thr1 thr4 thr7 guard1 guard4 guard7
tran 0.5n 1625.1n

* Samples 0.2 ns before the rising edge that follows each search
foreach k 1 4 7
  foreach c 14 94 108 118 128 142 152 162
    let at = $c * 10n + 4.8n
    meas tran thr{$k}at{$c} find v(thr$k) at=$&at
  end
  meas tran guard$k find v(guard$k) at=1625n
end

* A search that ran into its end or read a garbled decision has no answer. The
* threshold searches before and after calibration gate the offsets; the searches
* about the forced holds gate the steps alone.
let failures = 0
let step_failures = 0
let uncalibrated = vector(3)
let residual = vector(3)
let coarse = vector(6)
let fine = vector(6)
let i = 0
foreach k 1 4 7
  let before = thr{$k}at14
  let after = thr{$k}at94
  let upper = thr{$k}at108
  let upper_coarse = thr{$k}at118
  let upper_fine = thr{$k}at128
  let lower = thr{$k}at142
  let lower_coarse = thr{$k}at152
  let lower_fine = thr{$k}at162
  if abs(before) > 62m | abs(after) > 62m
    echo "search at tap $k ran into its end"
    let failures = failures + 1
  end
  if abs(upper + 25m) > 62m | abs(lower - 20m) > 62m
    echo "search about a forced hold at tap $k ran into its end"
    let step_failures = step_failures + 1
  end
  if abs(upper_coarse - upper) > 31.5m | abs(upper_fine - upper_coarse) > 31.5m
    echo "step search at tap $k ran into its end"
    let step_failures = step_failures + 1
  end
  if abs(lower_coarse - lower) > 31.5m | abs(lower_fine - lower_coarse) > 31.5m
    echo "step search at tap $k ran into its end"
    let step_failures = step_failures + 1
  end
  if guard$k > 0.5
    echo "a decision at tap $k was neither high nor low"
    let failures = failures + 1
  end
  let uncalibrated[i] = 1e3 * abs(before)
  let residual[i] = 1e3 * abs(after)
  let coarse[2 * i] = 1e3 * abs(upper_coarse - upper)
  let coarse[2 * i + 1] = 1e3 * abs(lower_coarse - lower)
  let fine[2 * i] = 1e3 * abs(upper_fine - upper_coarse)
  let fine[2 * i + 1] = 1e3 * abs(lower_fine - lower_coarse)
  let before_mv = 1e3 * before
  let after_mv = 1e3 * after
  echo "* tap $k  before $&before_mv mV  after $&after_mv mV"
  let coarse_high = coarse[2 * i]
  let coarse_low = coarse[2 * i + 1]
  let fine_high = fine[2 * i]
  let fine_low = fine[2 * i + 1]
  echo "* tap $k  coarse $&coarse_high and $&coarse_low mV, fine $&fine_high and $&fine_low mV, hold high and low"
  let i = i + 1
end

if failures = 0
  let worst = vecmax(uncalibrated)
  echo "uncalibrated_mv = $&worst"
  let worst = vecmax(residual)
  echo "residual_mv = $&worst"
end
if failures = 0 & step_failures = 0
  let worst = vecmin(coarse)
  echo "coarse_step_min_mv = $&worst"
  let worst = vecmax(coarse)
  echo "coarse_step_max_mv = $&worst"
  let worst = vecmin(fine)
  echo "fine_step_min_mv = $&worst"
  let worst = vecmax(fine)
  echo "fine_step_max_mv = $&worst"
end
.endc

.end
