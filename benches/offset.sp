Wesmar offset bench: thresholds at taps 1, 4 and 7 before and after calibration
* ----------------------------------------------------------------------------
* offset.sp  Calibrated comparator thresholds before and after calibration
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

* Calibration follows the column's wake-up: 16 clocks of hold precharge, then
* 64 clocks of calibration (coarse to 32). The uncalibrated threshold is
* searched during the hold precharge with cal low, and cal is high from
* clock 14, as the sequencer drives it from wake-up. cal is high at time zero
* as well, so that the operating point puts the comparators' copies of the
* tap on their taps: a copy left afloat there started 25 mV away and still
* lagged its tap through the first search.
*
* Searches: first clock, last clock and first stride
*   before    2 .. 13  32 mV  hold and bias precharged to the tap
*   after    82 .. 93  32 mV  after calibration
.param wide = 32m

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}
.include references.inc
venable   enable_b 0    0

* ============================================================================
* Sequencer signals through a 500 Ohm source impedance, 100 ps edges
* ============================================================================

vclk      clk_src    0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk      clk_src    clk 500
vhpre     hpre_src   0 pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre     hpre_src   hpre 500
vcal      cal_src    0 pwl(0 {vdd} {late(0)} {vdd} {late(0)+0.1n} 0 {late(14)} 0 {late(14)+0.1n} {vdd}
+   {late(80)} {vdd} {late(80)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0 {late(16)} 0 {late(16)+0.1n} {vdd} {late(32)} {vdd} {late(32)+0.1n} 0)
rcoarse   coarse_src coarse 500
vsleep    sleep_src  0 0
rsleep    sleep_src  sleep 500

* ============================================================================
* Ladder and the comparators at taps 1, 4 and 7
* ============================================================================

xladder   vpre vladder enable_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder

xcomp1    top1 tap1 clk pre cal hpre coarse sleep out1 vdd 0 calcomp
xcomp4    top4 tap4 clk pre cal hpre coarse sleep out4 vdd 0 calcomp
xcomp7    top7 tap7 clk pre cal hpre coarse sleep out7 vdd 0 calcomp

* Estimated load of a decision buffer and its wire
cout1     out1 0 3f
cout4     out4 0 3f
cout7     out7 0 3f

* Taps 2, 3, 5 and 6 carry their comparators' hold and bias capacitors (1 pF
* each) and input gates as passive loads, so the ladder settles as in the
* column. They stay on the taps through calibration too, which slows the
* ladder more than the column's switched ones do.
xhold2    tap2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold3    tap3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold5    tap5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold6    tap6 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias2    tap2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias3    tap3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias5    tap5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbias6    tap6 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
+   (v(clock) >= 2  && v(clock) <= 13 ? wide * pow(0.5, v(clock) - 2)  : 0) +
+   (v(clock) >= 82 && v(clock) <= 93 ? wide * pow(0.5, v(clock) - 82) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)

* Restart before the search after calibration
vrestart  restart 0 pwl(0 0 {edge(80)+0.5n} 0 {edge(80)+0.6n} 1 {edge(81)+5n} 1 {edge(81)+5.1n} 0)
vstart    start   0 0

bthr1     thr1 0 v = v(top1) - v(tap1)
bthr4     thr4 0 v = v(top4) - v(tap4)
bthr7     thr7 0 v = v(top7) - v(tap7)

xsearch1  tap1 out1 gate update restart start level1 guard1 vdd search
xsearch4  tap4 out4 gate update restart start level4 guard4 vdd search
xsearch7  tap7 out7 gate update restart start level7 guard7 vdd search

* Sampling switches close 0.5 ns after the clock falls and open 1 ns before it
* rises, so that the top plate share and the comparators' copies of the tap
* float through the whole decision and its reset, as in the column. A copy
* reconnected before the reset keeps part of the reset kick, which read as
* +16 mV of offset at tap 7 after calibration. The switches are 4 um lvt
* gates, 1.2 kOhm at 1.0 V and tt (own operating point), 0.8 ns into
* Ctop / 7, so that each level settles within its 3.4 ns window. A 1 um
* standard-Vt gate is 20 kOhm there.
vsample   sample   0 pulse(0 {vdd} {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})
vsample_b sample_b 0 pulse({vdd} 0 {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})

rpre      sample   pre 500

rplate1   level1 feed1 100
xsn1      top1 sample   feed1 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp1      top1 sample_b feed1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare1   top1 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

rplate4   level4 feed4 100
xsn4      top4 sample   feed4 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp4      top4 sample_b feed4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare4   top4 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

rplate7   level7 feed7 100
xsn7      top7 sample   feed7 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp7      top7 sample_b feed7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare7   top7 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save thr1 thr4 thr7 guard1 guard4 guard7
tran 0.5n 945.1n

* Samples 0.2 ns before the rising edge that follows each search
foreach k 1 4 7
  meas tran before$k find v(thr$k) at=144.8n
  meas tran after$k find v(thr$k) at=944.8n
  meas tran guard$k find v(guard$k) at=945n
end

* A search that ran into its end or read a garbled decision has no answer
let failures = 0
let uncalibrated = vector(3)
let residual = vector(3)
let i = 0
foreach k 1 4 7
  let before = before$k
  let after = after$k
  if abs(before) > 62m | abs(after) > 62m
    echo "search at tap $k ran into its end"
    let failures = failures + 1
  end
  if guard$k > 0.5
    echo "a decision at tap $k was neither high nor low"
    let failures = failures + 1
  end
  let uncalibrated[i] = 1e3 * abs(before)
  let residual[i] = 1e3 * abs(after)
  let before_mv = 1e3 * before
  let after_mv = 1e3 * after
  echo "* tap $k  before $&before_mv mV  after $&after_mv mV"
  let i = i + 1
end

if failures = 0
  let worst = vecmax(uncalibrated)
  echo "uncalibrated_mv = $&worst"
  let worst = vecmax(residual)
  echo "residual_mv = $&worst"
end
.endc

.end
