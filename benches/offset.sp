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

* Calibration follows the column's wake-up: 16 clocks of hold precharge, then
* 64 clocks of calibration (coarse to 32). cal is high at time zero as well,
* so that the operating point puts the comparators' copies of the tap on their
* taps, low for the search before calibration and high again from clock 14.
* It falls while the shares are still precharged, because a positive input
* joined to its share during the first lift brought the tap's level with it
* and lifted that step by some 45 mV at tap 7.
*
* Each search step is a conversion of two clocks: the share is precharged to
* vpre after the previous decision, lifted by its bottom plates at the next
* rising edge and decided one clock later, so that it settles for a whole
* clock as the top plate does in clock 1 of a conversion.
*
* Searches: deciding clocks and first stride. Each stride is 0.55 of the one
* before, so that the strides still to come always reach past the last one
* and a step that lands a few mV off is made good later. The first conversion
* of each search (clocks 1 and 82) moves nothing: after the hold precharge's
* start and after 64 calibration decisions it decided 2 to 3 mV away from
* the threshold that the later ones agree on (fs_hot and sf_cold, sample 1,
* tap 7), and a search led off by it did not come back.
*   before    3, 5 .. 13    32 mV  hold and bias on the tap
*   after    84, 86 .. 100  32 mV  after calibration
.param wide  = 32m
.param ratio = 0.55
.csparam vdd_level = {vdd}

* Update pulses sit 6 ns after a deciding edge, once the clock has fallen and
* the output latch holds the decision. search_area is the pulse's area (1 ns
* flat, 0.1 ns edges).
.param search_area = 1.1n

* Solver: KLU with rshunt at 1e13, and the damped trapezoidal rule of the
* column deck (at ss_cold a run stopped with the timestep collapsed in the
* pump sequence of clock 33 without it; on KLU without rshunt a tt run
* stopped at 231 ns). reltol 1e-3 with a 0.1 ns step limit in place of the
* configuration's 1e-4 at 0.5 ns: a run takes about half the time, and at
* tt 26 of 42 thresholds after calibration stayed within 0.05 mV, 14 moved
* by about one dither step (0.24 to 0.50 mV) and two by 2.0 and 2.4 mV, with
* the largest residual 2.97 mV at both settings.
* gmin is 1e-11, because at the default 1e-12 KLU's operating point broke
* KCL in 4 of the 80 runs of a CI run (vpre near 0.577 V, inverters' outputs
* at 0.5 V with their inputs high), and at 1e-11 in none. Every junction's
* 10 pS moves a 1 pF node by under 10 uV in the run (Design notes, section
* 6.35). trtol is 14, twice ngspice's default: at the 0.1 ns step limit
* the limit sets the step, and the truncation test at 7 rejected about 1,000
* points a run and redid them; at 14 it rejected 13, the run took 11 % fewer
* iterations, and every threshold before and after calibration moved by
* 0.025 mV or less (tt, samples 1 and 2; Design notes, section 6.36).
.option reltol=1e-3 trtol=14 xmu=0.45 klu rshunt=1e13 gmin=1e-11
.csparam vpre_level = {vpre}

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}
.include references.inc
venable   enable_b 0    0

* ============================================================================
* Clock and sequencer signals, 100 ps edges
* ============================================================================

* Comparator clock: the two searches one clock in two, calibration every clock
* from the last hold-precharge clock, as three stacked pulse trains
vclk_a    clk_a      0     pulse(0 {vdd} {edge(1)-50p}  100p 100p 4.9n {2*period} 7)
vclk_b    clk_b      clk_a pulse(0 {vdd} {edge(15)-50p} 100p 100p 4.9n {period} 65)
vclk_c    clk_src    clk_b pulse(0 {vdd} {edge(82)-50p} 100p 100p 4.9n {2*period} 10)
rclk      clk_src    clk   500

vhpre     hpre_src   0 pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre     hpre_src   hpre 500
vcal      cal_src    0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {late(14)} 0 {late(14)+0.1n} {vdd}
+   {late(80)} {vdd} {late(80)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0 {late(16)} 0 {late(16)+0.1n} {vdd} {late(32)} {vdd} {late(32)+0.1n} 0)
rcoarse   coarse_src coarse 500
vsleep    sleep_src  0 0
rsleep    sleep_src  sleep 500

* Precharge: from time zero until clock 0, then 3.5 ns in the low half after
* each deciding edge of a search whose next step follows. The comparators
* sample their copies of the tap with it, as in the column.
vpre_a    pre_a      0     pwl(0 {vdd} {edge(0)-0.6n} {vdd} {edge(0)-0.5n} 0)
vpre_b    pre_b      pre_a pulse(0 {vdd} {edge(1)+6n}  100p 100p 3.4n {2*period} 6)
vpre_c    pre_src    pre_b pulse(0 {vdd} {edge(80)+6n} 100p 100p 3.4n {2*period} 10)
rpre      pre_src    pre   500
bpre_b    pre_inv_src 0    v = {vdd} - v(pre_src)
rpre_b    pre_inv_src pre_inv 500

* Share: high from the rising edge before each deciding edge until 0.5 ns
* after the comparator has returned to reset
vlift_a   lift_a     0      pulse(0 {vdd} {edge(0)-50p}  100p 100p 15.4n {2*period} 7)
vlift_b   lift_src   lift_a pulse(0 {vdd} {edge(81)-50p} 100p 100p 15.4n {2*period} 10)
blift_b   lift_inv_src 0    v = {vdd} - v(lift_src)
rlift_b   lift_inv_src lift_inv 1k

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
* Each comparator's share of the top plate
* ============================================================================

* A seventh of the column's top plate, as the column drives it: the
* precharge switch and its dummy, a seventh of Cpad and of the top net's
* wiring, and 16/7 unit capacitors whose bottom plates bitcell drivers take
* to vref or hold at ground. rows is the number of rows on below the tap
* (MAC 2k - 1 for tap k), and one row's share is left to the search, whose
* bottom plate a bench-side source lifts with share through 100 Ohm, as a
* seventeenth bitcell would be. Every device is a seventh of the column's,
* or the kit's smallest.
.subckt share top vpre vref pre pre_inv lift lift_inv search vdd vss params: rows=1
.param unit_area = {11.1 * 11.1 / 7}
.param on_side   = {sqrt(rows * unit_area)}
.param off_side  = {sqrt((15 - rows) * unit_area)}
.param row_side  = {sqrt(unit_area)}
.param p_on      = {16 * rows / 7}
.param n_on      = {max(0.42, 1.3 * rows / 7)}
.param n_off     = {max(0.42, 1.3 * (15 - rows) / 7)}

* Precharge to vpre and its charge-return dummy
xpre      top    pre      vpre   vss  sky130_fd_pr__nfet_01v8_lvt w=1.7  l=0.15 as=0.493 ad=0.493 ps=4.58 pd=4.58
xdummy    top    pre_inv  top    vss  sky130_fd_pr__nfet_01v8_lvt w=0.86 l=0.15 as=0.249 ad=0.249 ps=2.30 pd=2.30
xpad      top    vss      sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
cw_top    top    vss      8f

* Rows on: lifted to vref through the bitcells' pfet drivers
xcu_on    top    bottom_on  sky130_fd_pr__cap_mim_m3_1 w={on_side} l={on_side}
xdrv_onp  bottom_on lift_inv vref vref sky130_fd_pr__pfet_01v8 w={p_on} l=0.15
+         as={0.29*p_on} ad={0.29*p_on} ps={2*p_on+0.58} pd={2*p_on+0.58}
xdrv_onn  bottom_on lift_inv vss  vss  sky130_fd_pr__nfet_01v8 w={n_on} l=0.15
+         as={0.29*n_on} ad={0.29*n_on} ps={2*n_on+0.58} pd={2*n_on+0.58}

* Rows off: held at ground through the bitcells' nfet drivers
xcu_off   top    bottom_off sky130_fd_pr__cap_mim_m3_1 w={off_side} l={off_side}
xdrv_off  bottom_off vdd    vss  vss  sky130_fd_pr__nfet_01v8 w={n_off} l=0.15
+         as={0.29*n_off} ad={0.29*n_off} ps={2*n_off+0.58} pd={2*n_off+0.58}

* Search row
xcu_row   top    bottom_row sky130_fd_pr__cap_mim_m3_1 w={row_side} l={row_side}
bdrive    drive  vss        v = v(search) * v(lift) / {vdd}
rdrive    drive  bottom_row 100

cw_bottom_on  bottom_on  vss 3f
cw_bottom_off bottom_off vss 3f
cw_bottom_row bottom_row vss 3f
.ends share

xshare1   top1 vpre vref pre pre_inv lift_src lift_inv level1 vdd 0 share rows=1
xshare4   top4 vpre vref pre pre_inv lift_src lift_inv level4 vdd 0 share rows=7
xshare7   top7 vpre vref pre pre_inv lift_src lift_inv level7 vdd 0 share rows=13

* ============================================================================
* Search sources
* ============================================================================

* The search row's level is half of vref at zero shift, which puts the share
* half a MAC step above the rows that are on, on the tap. A row moves the
* share by about g / 16 of its level, so the strides are scaled by 16 / g.
.param row_gain = {8 / 9 / 16}
vcentre   centre 0 {0.5 * vref}

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v = wide / row_gain * (
+   (v(clock) >= 3  && v(clock) <= 13  && floor(v(clock) / 2) * 2 != v(clock) ? pow(ratio, (v(clock) - 3) / 2)  : 0) +
+   (v(clock) >= 84 && v(clock) <= 100 && floor(v(clock) / 2) * 2 == v(clock) ? pow(ratio, (v(clock) - 84) / 2) : 0))
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)

* Restart before the search after calibration
vrestart  restart 0 pwl(0 0 {edge(80)+0.5n} 0 {edge(80)+0.6n} 1 {edge(81)-1n} 1 {edge(81)-0.9n} 0)
vstart    start   0 0

xsearch1  centre out1 gate update restart start level1 guard1 vdd search
xsearch4  centre out4 gate update restart start level4 guard4 vdd search
xsearch7  centre out7 gate update restart start level7 guard7 vdd search

bthr1     thr1 0 v = v(top1) - v(tap1)
bthr4     thr4 0 v = v(top4) - v(tap4)
bthr7     thr7 0 v = v(top7) - v(tap7)

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save thr1 thr4 thr7 out1 out4 out7 guard1 guard4 guard7 vpre

* The operating point must hold vpre at its source. Where it does not, it is
* solved once more with gmin at 1e-13, and a run whose transient still starts
* off it gives no figure.
let failures = 0
op
let vpre_at = v(vpre)
if abs(vpre_at - vpre_level) > 2m
  echo "the operating point put vpre at $&vpre_at V; solved again with gmin 1e-13"
  option gmin=1e-13
  op
end
tran 0.5n 1012n 0 0.1n
let vpre_at = v(vpre)[0]
if abs(vpre_at - vpre_level) > 2m
  echo "the transient started with vpre at $&vpre_at V"
  let failures = failures + 1
end
let reached = time[length(time) - 1]

* Each search's threshold lies midway between the closest levels decided high
* and low. The level is read 0.2 ns before a deciding edge and the decision
* 6 ns after it. The closest levels may cross by a fraction of a mV,
* because a threshold moves a little with the decisions before it (Design
* notes, section 6.28), and the midpoint then still stands; a crossing of
* 1 mV or more is no search.
let uncalibrated = vector(3) * 0
let residual = vector(3) * 0
let i = 0
if reached < 1012n
  echo "the transient stopped before its end"
  let failures = failures + 1
end
foreach k 1 4 7
  meas tran guard$k find v(guard$k) at=1011n
  if guard$k > 0.5
    echo "a decision at tap $k was neither high nor low"
    let failures = failures + 1
  end
  let result = vector(2)
  let j = 0
  foreach first 3 84
    let low = -1
    let high = 1
    let count = 6
    if $first = 84
      let count = 9
    end
    let step = 0
    while step < count
      let clock = $first + 2 * step
      let at_level = 5n + clock * 10n - 0.2n
      let at_decision = 5n + clock * 10n + 6n
      meas tran level find v(thr$k) at=$&at_level
      meas tran decided find v(out$k) at=$&at_decision
      if decided > 0.5 * vdd_level
        if level < high
          let high = level
        end
      else
        if level > low
          let low = level
        end
      end
      let step = step + 1
    end
    if low < -0.5 | high > 0.5
      echo "a search at tap $k decided one way only"
      let failures = failures + 1
    end
    if high < low - 1m
      echo "a search at tap $k decided high 1 mV or more below a level that it decided low"
      let failures = failures + 1
    end
    let result[j] = (low + high) / 2
    let bracket_mv = 1e3 * (high - low)
    echo "* tap $k  search from clock $first  bracket $&bracket_mv mV"
    let j = j + 1
  end
  let before = result[0]
  let after = result[1]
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
