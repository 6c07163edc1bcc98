Wesmar pump step bench: coarse and fine steps at both ends of the trim range
* ----------------------------------------------------------------------------
* steps.sp  Pump steps towards and away from zero trim, taps 1, 4 and 7
* ----------------------------------------------------------------------------

.include search.inc

* ============================================================================
* Schedule
* ============================================================================

* The hold and bias nodes are forced apart by +0.2 V, then by -0.2 V, a
* little beyond the trim that a 25 mV offset needs. At each end the threshold
* is searched, and then one coarse step is taken down, one up, one fine step
* down and one up. A step is one decision in calibration whose direction the
* bench sets by pushing the top plate 0.15 V above or below the threshold;
* cal rises 2 ns after that decision's clock edge, so the decision is made on
* the pushed plate. Each step is read as the change of the difference between
* hold and bias, the trim, before and after it. A last coarse step towards
* zero is followed by a second, narrower search from the first answer, and
* the two thresholds give the local threshold-per-trim slope that refers the
* steps at that end to the input.
*
*   clock   end +0.2 V   clock   end -0.2 V
*   18      force        55      force
*   20-31   search       57-68   search
*   33      coarse down  70      coarse down
*   35      coarse up    72      coarse up
*   37      fine down    74      fine down
*   39      fine up      76      fine up
*   41      coarse down  78      coarse up
*   43-52   search       80-89   search
*
* The trim is read before each step's clock and again two clocks later, so
* each step is read whole with the clock after it, where the drawn pump's
* sequence still ends at 1.62 V (Design notes, section 6.14).
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}
.func step(k) {edge(k) + 2n}
.func read(k) {edge(k) - 0.2n}
.param search_area = 1.1n
* The first search reaches 128 mV from its start, because at tap 1 and
* +0.2 V of trim the threshold lies at -148 mV at ss_cold (extracted; Design
* notes, section 6.32). The second reaches 71 mV from the first answer; there
* the last coarse step moved the threshold by 72 mV, so that end's steps are
* not referred to the input at ss_cold.
.param wide = 64m narrow = 36m
.param spread = 0.2

* KLU, without the offset deck's rshunt: with rshunt at 1e13 it stopped with
* the timestep collapsed at 10 to 41 ns at every corner, and without it it
* gave Sparse's figures within 0.003 mV at all five corners in about two
* thirds of the time (Design notes, section 6.31). reltol 1e-3 with a 0.1 ns
* step limit, as in the offset deck: at the five corners every step moved by
* 0.13 mV of trim or less and the trim reach by 0.51 mV or less, in about
* three quarters of the time (Design notes, section 6.35). trtol is 14, as in
* the offset deck, so that the truncation test no longer rejects points that
* the step limit already keeps short (section 6.36).
.option klu reltol=1e-3 trtol=14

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
vcal      cal_src    0 pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0
+   {step(33)} 0 {step(33)+0.1n} {vdd} {late(34)} {vdd} {late(34)+0.1n} 0
+   {step(35)} 0 {step(35)+0.1n} {vdd} {late(36)} {vdd} {late(36)+0.1n} 0
+   {step(37)} 0 {step(37)+0.1n} {vdd} {late(38)} {vdd} {late(38)+0.1n} 0
+   {step(39)} 0 {step(39)+0.1n} {vdd} {late(40)} {vdd} {late(40)+0.1n} 0
+   {step(41)} 0 {step(41)+0.1n} {vdd} {late(42)} {vdd} {late(42)+0.1n} 0
+   {step(70)} 0 {step(70)+0.1n} {vdd} {late(71)} {vdd} {late(71)+0.1n} 0
+   {step(72)} 0 {step(72)+0.1n} {vdd} {late(73)} {vdd} {late(73)+0.1n} 0
+   {step(74)} 0 {step(74)+0.1n} {vdd} {late(75)} {vdd} {late(75)+0.1n} 0
+   {step(76)} 0 {step(76)+0.1n} {vdd} {late(77)} {vdd} {late(77)+0.1n} 0
+   {step(78)} 0 {step(78)+0.1n} {vdd} {late(79)} {vdd} {late(79)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0
+   {step(33)} 0 {step(33)+0.1n} {vdd} {late(34)} {vdd} {late(34)+0.1n} 0
+   {step(35)} 0 {step(35)+0.1n} {vdd} {late(36)} {vdd} {late(36)+0.1n} 0
+   {step(41)} 0 {step(41)+0.1n} {vdd} {late(42)} {vdd} {late(42)+0.1n} 0
+   {step(70)} 0 {step(70)+0.1n} {vdd} {late(71)} {vdd} {late(71)+0.1n} 0
+   {step(72)} 0 {step(72)+0.1n} {vdd} {late(73)} {vdd} {late(73)+0.1n} 0
+   {step(78)} 0 {step(78)+0.1n} {vdd} {late(79)} {vdd} {late(79)+0.1n} 0)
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

cout1     out1 0 3f
cout4     out4 0 3f
cout7     out7 0 3f

* Hold and bias capacitors and input gates of the other comparators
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
* Forced trim
* ============================================================================

* Hold and bias forced to tap +- spread / 2 by an ideal bench-side source
* while calibration is off, and released before the search
vforce    force 0 pwl(0 0
+   {edge(18)+0.5n} 0 {edge(18)+0.6n} 1 {edge(19)+5n} 1 {edge(19)+5.1n} 0
+   {edge(55)+0.5n} 0 {edge(55)+0.6n} 1 {edge(56)+5n} 1 {edge(56)+5.1n} 0)
vlift     lift  0 pwl(0 {spread} {edge(54)} {spread} {edge(54)+1n} {-spread})
bforceh1  0 xcomp1.hold i = 1m * v(force) * (v(tap1) + 0.5 * v(lift) - v(xcomp1.hold))
bforceb1  0 xcomp1.bias i = 1m * v(force) * (v(tap1) - 0.5 * v(lift) - v(xcomp1.bias))
bforceh4  0 xcomp4.hold i = 1m * v(force) * (v(tap4) + 0.5 * v(lift) - v(xcomp4.hold))
bforceb4  0 xcomp4.bias i = 1m * v(force) * (v(tap4) - 0.5 * v(lift) - v(xcomp4.bias))
bforceh7  0 xcomp7.hold i = 1m * v(force) * (v(tap7) + 0.5 * v(lift) - v(xcomp7.hold))
bforceb7  0 xcomp7.bias i = 1m * v(force) * (v(tap7) - 0.5 * v(lift) - v(xcomp7.bias))

* ============================================================================
* Search sources
* ============================================================================

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v =
+   (v(clock) >= 20 && v(clock) <= 31 ? wide   * pow(0.5, v(clock) - 20) : 0) +
+   (v(clock) >= 43 && v(clock) <= 52 ? narrow * pow(0.5, v(clock) - 43) : 0) +
+   (v(clock) >= 57 && v(clock) <= 68 ? wide   * pow(0.5, v(clock) - 57) : 0) +
+   (v(clock) >= 80 && v(clock) <= 89 ? narrow * pow(0.5, v(clock) - 80) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)

* Each end's first search starts near the threshold that the trim gives
* there, and its second search from the first one's answer
vrestart  restart 0 pwl(0 0
+   {edge(18)+0.5n} 0 {edge(18)+0.6n} 1 {edge(19)+5n} 1 {edge(19)+5.1n} 0
+   {edge(55)+0.5n} 0 {edge(55)+0.6n} 1 {edge(56)+5n} 1 {edge(56)+5.1n} 0)
vstart    start 0 pwl(0 -40m {edge(54)} -40m {edge(54)+1n} 30m)

* Push on the top plate for each step's decision, in the window before it
vpush     push 0 pwl(0 0
+   {edge(32)+2n} 0 {edge(32)+2.1n} 0.15  {step(33)} 0.15  {step(33)+0.1n} 0
+   {edge(34)+2n} 0 {edge(34)+2.1n} -0.15 {step(35)} -0.15 {step(35)+0.1n} 0
+   {edge(36)+2n} 0 {edge(36)+2.1n} 0.15  {step(37)} 0.15  {step(37)+0.1n} 0
+   {edge(38)+2n} 0 {edge(38)+2.1n} -0.15 {step(39)} -0.15 {step(39)+0.1n} 0
+   {edge(40)+2n} 0 {edge(40)+2.1n} 0.15  {step(41)} 0.15  {step(41)+0.1n} 0
+   {edge(69)+2n} 0 {edge(69)+2.1n} 0.15  {step(70)} 0.15  {step(70)+0.1n} 0
+   {edge(71)+2n} 0 {edge(71)+2.1n} -0.15 {step(72)} -0.15 {step(72)+0.1n} 0
+   {edge(73)+2n} 0 {edge(73)+2.1n} 0.15  {step(74)} 0.15  {step(74)+0.1n} 0
+   {edge(75)+2n} 0 {edge(75)+2.1n} -0.15 {step(76)} -0.15 {step(76)+0.1n} 0
+   {edge(77)+2n} 0 {edge(77)+2.1n} -0.15 {step(78)} -0.15 {step(78)+0.1n} 0)

bthr1     thr1 0 v = v(top1) - v(tap1)
bthr4     thr4 0 v = v(top4) - v(tap4)
bthr7     thr7 0 v = v(top7) - v(tap7)

xsearch1  tap1 out1 gate update restart start level1 guard1 vdd search
xsearch4  tap4 out4 gate update restart start level4 guard4 vdd search
xsearch7  tap7 out7 gate update restart start level7 guard7 vdd search

bpushed1  pushed1 0 v = v(level1) + v(push)
bpushed4  pushed4 0 v = v(level4) + v(push)
bpushed7  pushed7 0 v = v(level7) + v(push)

* Sampling switches as in the offset bench
vsample   sample   0 pulse(0 {vdd} {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})
vsample_b sample_b 0 pulse({vdd} 0 {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})
rpre      sample   pre 500

rplate1   pushed1 feed1 100
xsn1      top1 sample   feed1 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp1      top1 sample_b feed1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare1   top1 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

rplate4   pushed4 feed4 100
xsn4      top4 sample   feed4 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp4      top4 sample_b feed4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare4   top4 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

rplate7   pushed7 feed7 100
xsn7      top7 sample   feed7 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp7      top7 sample_b feed7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare7   top7 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save thr1 thr4 thr7 guard1 guard4 guard7
+    xcomp1.hold xcomp1.bias xcomp4.hold xcomp4.bias xcomp7.hold xcomp7.bias
tran 0.5n 905.1n 0 0.1n
let reached = time[length(time) - 1]

* Thresholds after each search, and the trim before and after each step
foreach k 1 4 7
  let trim$k = v(xcomp{$k}.hold) - v(xcomp{$k}.bias)
  meas tran ahigh$k find v(thr$k) at=324.8n
  meas tran bhigh$k find v(thr$k) at=534.8n
  meas tran alow$k find v(thr$k) at=694.8n
  meas tran blow$k find v(thr$k) at=904.8n
  foreach c 33 35 37 39 41 43 70 72 74 76 78 80
    let at = $c * 10n + 4.8n
    meas tran t{$k}at{$c} find trim$k at=$&at
  end
  meas tran guard$k find v(guard$k) at=905n
end

* A coarse or fine step down lowers the trim and a step up raises it. A step
* of the wrong sign, a first search that ran into its end, a garbled decision
* or a transient that stopped early leaves the bench without figures. A second
* search that ran into its end, a last step too small to give a slope, or a
* threshold that did not follow it (slope under 0.02) leaves it without the
* figures at the input, because those alone need the slope. Steps are given in
* mV of trim, the difference between hold and bias, and in mV at the input,
* each step times the slope at its end.
let failures = 0
let slope_failures = 0
if reached < 905n
  echo "the transient stopped before its end"
  let failures = failures + 1
end
let coarse = vector(12)
let fine = vector(12)
let coarse_input = vector(12)
let fine_input = vector(12)
let gain = vector(6)
let reach = vector(6)
let i = 0
foreach k 1 4 7
  let high = ahigh$k
  let low = alow$k
  if abs(high + 40m) > 125m | abs(low - 30m) > 125m
    echo "a search at tap $k ran into its end"
    let failures = failures + 1
  end
  if abs(bhigh$k - high) > 70m | abs(blow$k - low) > 70m
    echo "a second search at tap $k ran into its end"
    let slope_failures = slope_failures + 1
  end
  if guard$k > 0.5
    echo "a decision at tap $k was neither high nor low"
    let failures = failures + 1
  end
  let reach[2 * i] = 1e3 * abs(high)
  let reach[2 * i + 1] = 1e3 * abs(low)
  foreach e 0 1
    if $e = 0
      let t0 = t{$k}at33
      let t1 = t{$k}at35
      let t2 = t{$k}at37
      let t3 = t{$k}at39
      let t4 = t{$k}at41
      let t5 = t{$k}at43
      let first = high
      let second = bhigh$k
    else
      let t0 = t{$k}at70
      let t1 = t{$k}at72
      let t2 = t{$k}at74
      let t3 = t{$k}at76
      let t4 = t{$k}at78
      let t5 = t{$k}at80
      let first = low
      let second = blow$k
    end
    if t1 - t0 >= 0 | t2 - t1 <= 0 | t3 - t2 >= 0 | t4 - t3 <= 0
      echo "a step at tap $k went the wrong way or nowhere"
      let failures = failures + 1
    end
    let slope = 0
    if abs(t5 - t0) < 5m
      echo "the last step at tap $k moved the trim by less than 5 mV"
      let slope_failures = slope_failures + 1
    else
      let slope = abs((first - second) / (t0 - t5))
    end
    if slope < 0.02
      echo "the threshold at tap $k did not follow the last step, so its steps cannot be referred to the input"
      let slope_failures = slope_failures + 1
    end
    let n = 4 * i + 2 * $e
    let gain[2 * i + $e] = slope
    let coarse[n] = 1e3 * (t0 - t1)
    let coarse[n + 1] = 1e3 * (t2 - t1)
    let fine[n] = 1e3 * (t2 - t3)
    let fine[n + 1] = 1e3 * (t4 - t3)
    let coarse_input[n] = slope * coarse[n]
    let coarse_input[n + 1] = slope * coarse[n + 1]
    let fine_input[n] = slope * fine[n]
    let fine_input[n + 1] = slope * fine[n + 1]
    let trim_mv = 1e3 * t0
    let cd = coarse[n]
    let cu = coarse[n + 1]
    let fd = fine[n]
    let fu = fine[n + 1]
    let cdi = coarse_input[n]
    let cui = coarse_input[n + 1]
    let fdi = fine_input[n]
    let fui = fine_input[n + 1]
    echo "* tap $k, trim $&trim_mv mV: coarse $&cd down and $&cu up, fine $&fd down and $&fu up (mV of trim)"
    echo "* tap $k, trim $&trim_mv mV: slope $&slope, coarse $&cdi down and $&cui up, fine $&fdi down and $&fui up (mV at the input)"
  end
  let high_mv = 1e3 * high
  let low_mv = 1e3 * low
  echo "* tap $k, threshold $&high_mv mV at trim +0.2 V and $&low_mv mV at trim -0.2 V"
  let i = i + 1
end

if failures = 0
  let worst = vecmin(coarse)
  echo "coarse_trim_step_min_mv = $&worst"
  let worst = vecmax(coarse)
  echo "coarse_trim_step_max_mv = $&worst"
  let worst = vecmin(fine)
  echo "fine_trim_step_min_mv = $&worst"
  let worst = vecmax(fine)
  echo "fine_trim_step_max_mv = $&worst"
  let worst = vecmin(reach)
  echo "trim_reach_mv = $&worst"
end
if failures = 0 & slope_failures = 0
  let worst = vecmin(coarse_input)
  echo "coarse_input_step_min_mv = $&worst"
  let worst = vecmax(coarse_input)
  echo "coarse_input_step_max_mv = $&worst"
  let worst = vecmin(fine_input)
  echo "fine_input_step_min_mv = $&worst"
  let worst = vecmax(fine_input)
  echo "fine_input_step_max_mv = $&worst"
  let worst = vecmin(gain)
  echo "trim_gain_min = $&worst"
  let worst = vecmax(gain)
  echo "trim_gain_max = $&worst"
end
.endc

.end
