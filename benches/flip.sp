Wesmar flip bench: decision changes of one calcomp swept across its threshold
* ----------------------------------------------------------------------------
* flip.sp  Decision changes of one calcomp swept across its tap
* ----------------------------------------------------------------------------

* A comparator swept slowly across its threshold must change its decision
* exactly once. At reltol 1e-3 with the 0.5 ns step limit the latch is
* integrated coarsely enough that it flips back and forth many times, so this
* bench guards the two simulator settings that the other benches use: the
* configuration's reltol of 1e-4 at a 0.5 ns step limit (margin, drift,
* sleep and noise), and reltol 1e-3 with trtol 14 at a 0.1 ns step limit
* (column, energy, offset, steps and the model's transients). It sweeps once
* with each and prints the count of the sweep furthest from one change.

* ============================================================================
* Schedule
* ============================================================================

* Clock k rises at edge(k). Sequencer-side controls move 0.3 ns after it.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}

* The input steps 6 ns after each rising edge of clocks 20 to 138, so the
* decisions of clocks 20 to 139 see 120 levels from -15 mV to +15 mV about the
* nominal tap. step_area is the area of one update pulse (1 ns flat, 0.1 ns
* edges).
.param tap = {vpre + 7.5 * vref / 18}
.param sweep = 30m
.param step_size = {sweep / 119}
.param step_area = 1.1n

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd        0 {vdd}
.include references.inc

* ============================================================================
* Controls through a 500 Ohm source impedance, 100 ps edges
* ============================================================================

vclk       clk_src    0        pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk       clk_src    clk      500

* The tap copies sample while the clock is low and float through the decision,
* as with the top plate's precharge in the column.
vprecharge pre_src    0        pulse(0 {vdd} {edge(0)+3n} 100p 100p 5.9n {period})
rprecharge pre_src    pre      500

vhpre      hpre_src   0        pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre      hpre_src   hpre     500
vcal       cal_src    0        0
rcal       cal_src    cal      500
vcoarse    coarse_src 0        0
rcoarse    coarse_src coarse   500
vsleep     sleep_src  0        0
rsleep     sleep_src  sleep    500
venable    enable_src 0        0
renable    enable_src enable_b 500

* ============================================================================
* Ladder and the comparator
* ============================================================================

xladder   vpre vladder enable_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder

xcomp     top tap4 clk pre cal hpre coarse sleep out vdd 0 calcomp

* Estimated load of a decision buffer and its wire
cout      out 0 3f

* The other taps carry their comparators' hold capacitors (1 pF) and input
* gates as passive loads.
xhold1    tap1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold2    tap2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold3    tap3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold5    tap5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold6    tap6 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xhold7    tap7 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cgate1    tap1 0 20f
cgate2    tap2 0 20f
cgate3    tap3 0 20f
cgate5    tap5 0 20f
cgate6    tap6 0 20f
cgate7    tap7 0 20f

* ============================================================================
* Input staircase
* ============================================================================

* Each update pulse adds one step to the stair capacitor.
vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bupdate   update 0 v = v(window) * (v(clock) >= 20 && v(clock) <= 138 ? 1 : 0)
cstair    stair  0 1p
rstair    stair  0 1e12
bstair    0 stair i = 1p * {step_size} / {step_area} * v(update)

* The level reaches the comparator through 1 kOhm into the top plate's share
* (Ctop / 7), 0.33 ns, so each step settles long before the next decision.
blevel    level  0 v = {tap} - {sweep} / 2 + v(stair)
rtop      level  top 1k
xshare    top    0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

bthr      thr    0 v = v(top) - v(tap4)

* ============================================================================
* Run and figures
* ============================================================================

.csparam high = {0.7 * vdd}
.csparam low = {0.3 * vdd}

.control
set num_threads=1
save out thr
foreach setting 1 2
  if $setting = 1
    tran 0.5n 1405n
  else
    option reltol=1e-3 trtol=14
    tran 0.5n 1405n 0 0.1n
  end

* Decisions are read 9 ns after each rising edge, once the clock has fallen
* and the output latch holds them, from a copy on the 0.5 ns grid: index
* 20 k + 28 is 9 ns after edge k. Each sweep's count and checks are kept in
* shell variables, since each sweep's vectors live in a plot of its own.
  linearize out thr
  let grid = abs(time[28] - 14n) lt 1p & abs(time[2808] - 1404n) lt 1p
  let changes = 0
  let garbled = 0
  let previous = -1
  let k = 20
  while k < 140
    let level = out[20 * k + 28]
    let decision = -1
    if level > high
      let decision = 1
    end
    if level < low
      let decision = 0
    end
    if decision < 0
      echo "the decision of clock $&k was neither high nor low"
      let garbled = garbled + 1
    end
    if previous >= 0 & decision >= 0 & decision <> previous
      let difference_mv = 1e3 * thr[20 * k + 8]
      echo "* setting $setting: decision changed at clock $&k, top - tap $&difference_mv mV 1 ns before its edge"
      let changes = changes + 1
    end
    let previous = decision
    let k = k + 1
  end
  let valid = (garbled eq 0) & grid
  echo "* setting $setting: $&changes decision changes"
  if $setting = 1
    set changes_1 = "$&changes"
    set valid_1 = "$&valid"
  else
    set changes_2 = "$&changes"
    set valid_2 = "$&valid"
  end
end

let first = $changes_1
let second = $changes_2
let worst = first
if abs(second - 1) > abs(first - 1)
  let worst = second
end
if $valid_1 & $valid_2
  echo "decision_changes = $&worst"
end
.endc

.end
