Wesmar calcomp delay bench: decision time at 5 mV overdrive
* ----------------------------------------------------------------------------
* calcomp_delay.sp  Decision time of one calcomp at 5 mV overdrive
* ----------------------------------------------------------------------------

* ============================================================================
* Schedule
* ============================================================================

* Clock k rises at edge(k). Sequencer-side controls move 0.3 ns after it.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}

* The top level moves 0.3 ns after each falling clock edge, for the decision
* of the next clock. Each measured decision at +5 mV or -5 mV follows one at
* 20 mV of the other sign, so that out must move in the measured clock. A
* wrong decision shows as the crossing of the clock after, 10 ns later. The
* comparator is not calibrated here, so the overdrive is 5 mV, above the 2 mV
* residual budget and the cell's own offset without mismatch (0.6 mV on the
* schematic at ss_cold).
.param tap = {vpre + 7.5 * vref / 18}
.func level(k) {edge(k) - 4.7n}
.param over = 5m
.param wide = 20m
.csparam half = {vdd / 2}

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}
vvpre     vpre     0    {vpre}
vvladder  vladder  vpre {vref}

* Tap 4's level from a stiff divider (44 Ohm), with the ladder's 325 fF tap
* decoupling. A 4.4 kOhm divider, near the ladder's own, let the comparator's
* switches lift the tap by 1.8 mV.
rlow      vpre     tap     75
rhigh     tap      vladder 105
xtapdec   tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* ============================================================================
* Controls through a 500 Ohm source impedance, 100 ps edges
* ============================================================================

vclk       clk_src    0      pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk       clk_src    clk    500

* The tap copies and the top plate's share sample from 0.5 ns after the clock
* falls to 1.1 ns before it rises, and float through the decision and its
* reset kick, as with the top plate's precharge in the column.
vprecharge pre_src    0      pulse(0 {vdd} {edge(0)+5.5n} 100p 100p 3.4n {period})
rprecharge pre_src    pre    500
vprecharge_b pre_b_src 0     pulse({vdd} 0 {edge(0)+5.5n} 100p 100p 3.4n {period})
rprecharge_b pre_b_src pre_b 500

* Hold and MC1's gate precharged from the tap for 16 clocks, then afloat
vhpre      hpre_src   0      pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre      hpre_src   hpre   500
vcal       cal_src    0      0
rcal       cal_src    cal    500
vcoarse    coarse_src 0      0
rcoarse    coarse_src coarse 500
vsleep     sleep_src  0      0
rsleep     sleep_src  sleep  500

* ============================================================================
* Top plate's share and its source
* ============================================================================

* Measured clocks 19 and 23 at +5 mV, 21 and 25 at -5 mV
vtop      level    0 pwl(0 {tap - wide}
+   {level(18)} {tap - wide} {level(18)+0.1n} {tap - wide}
+   {level(19)} {tap - wide} {level(19)+0.1n} {tap + over}
+   {level(20)} {tap + over} {level(20)+0.1n} {tap + wide}
+   {level(21)} {tap + wide} {level(21)+0.1n} {tap - over}
+   {level(22)} {tap - over} {level(22)+0.1n} {tap - wide}
+   {level(23)} {tap - wide} {level(23)+0.1n} {tap + over}
+   {level(24)} {tap + over} {level(24)+0.1n} {tap + wide}
+   {level(25)} {tap + wide} {level(25)+0.1n} {tap - over}
+   {level(26)} {tap - over} {level(26)+0.1n} {tap - wide})
rtop      level    feed 100

* The share is sampled with the tap copies and floats through the decision, as
* the top plate does in the column, so that both inputs take their kickback
* alike. A 4 um gate left 27 % of each 25 mV level step unsettled at ss_cold,
* so every decision repeated the one before it. At 24 um the share settles
* within the window at every corner, and half-size dummies keep its release
* injection under 0.5 mV.
xsample_n top pre   feed 0   sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xsample_p top pre_b feed vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58
xdummy_n  top pre_b top  0   sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdummy_p  top pre   top  vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xshare    top 0 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9

* ============================================================================
* Comparator
* ============================================================================

xcomp     top tap clk pre cal hpre coarse sleep out vdd 0 calcomp

* Estimated load of a decision buffer and its wire
cout      out 0 3f

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save clk out
tran 0.1n 275n

* Each decision is timed from the clock's rising edge at the cell to the
* first crossing of out in the same clock.
let worst = 0
foreach k 19 21 23 25
  let from = $k * 10n + 4n
  meas tran clock$k when v(clk)=$&half rise=1 td=$&from
  meas tran out$k when v(out)=$&half cross=1 td=$&from
  let delay = 1e9 * (out$k - clock$k)
  echo "* clock $k  decision $&delay ns"
  if delay > worst
    let worst = delay
  end
end
let decision_ns = worst
print decision_ns
.endc

.end
