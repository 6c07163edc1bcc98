Wesmar drift bench: threshold of one calibrated comparator over 20 us
* ----------------------------------------------------------------------------
* drift.sp  Threshold drift of a calibrated comparator held in conversion
* ----------------------------------------------------------------------------

.include search.inc

* ============================================================================
* Schedule
* ============================================================================

* Clock k rises at edge(k). The hold precharge ends at clock 16, calibration
* runs from 16 to 80 (coarse to 32). The threshold is searched over clocks
* 82 to 93, the comparator is then clocked as in conversion (one clock in
* four) from clock 96 to 2096, which is 20 us, and searched again over clocks
* 2098 to 2109, starting from the first answer.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}
.param search_area = 1.1n
.param wide = 32m narrow = 8m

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

* Every clock in calibration and the searches, one in four in conversion. The
* selector switches while both clocks are low.
vfast     fast       0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
vslow     slow       0 pulse(0 {vdd} 24.95n 100p 100p 4.9n 40n)
vconv     conv       0 pwl(0 0 {edge(95)+7n} 0 {edge(95)+7.1n} 1 {edge(2097)+7n} 1 {edge(2097)+7.1n} 0)
bclk      clk_src    0 v = v(conv) > 0.5 ? v(slow) : v(fast)
rclk      clk_src    clk 500
vhpre     hpre_src   0 pwl(0 {vdd} {late(16)} {vdd} {late(16)+0.1n} 0)
rhpre     hpre_src   hpre 500
vcal      cal_src    0 pwl(0 0 {late(16)} 0 {late(16)+0.1n} {vdd} {late(80)} {vdd} {late(80)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0 {late(16)} 0 {late(16)+0.1n} {vdd} {late(32)} {vdd} {late(32)+0.1n} 0)
rcoarse   coarse_src coarse 500
vsleep    sleep_src  0 0
rsleep    sleep_src  sleep 500

* ============================================================================
* Ladder, the comparator at tap 4 and the other taps' loads
* ============================================================================

xladder   vpre vladder enable_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 ladder
xcomp4    top4 tap4 clk cal hpre coarse sleep out4 vdd 0 calcomp
cout4     out4 0 3f

* Hold capacitors and input gates of the other six comparators as passive loads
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
* Search source
* ============================================================================

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v =
+   (v(clock) >= 82   && v(clock) <= 93   ? wide   * pow(0.5, v(clock) - 82)   : 0) +
+   (v(clock) >= 2098 && v(clock) <= 2109 ? narrow * pow(0.5, v(clock) - 2098) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)
vrestart  restart 0 0
vstart    start   0 0

bthr4     thr4 0 v = v(top4) - v(tap4)
xsearch4  tap4 out4 gate update restart start level4 guard4 vdd search

* Sampling switch opens 1 ns before each rising edge, so that the top plate
* share floats through the decision and keeps its kickback. It is a 4 um lvt
* gate, 1.2 kOhm at 1.0 V and tt (own operating point), 0.4 ns into Ctop / 7,
* so that each level settles within its 5.9 ns window and the share keeps no
* memory of the level before. A 1 um standard-Vt gate is 20 kOhm there.
vsample   sample   0 pulse(0 {vdd} {edge(0)+3n}  0.1n 0.1n 5.9n {period})
vsample_b sample_b 0 pulse({vdd} 0 {edge(0)+3n}  0.1n 0.1n 5.9n {period})
rplate4   level4 feed4 100
xsn4      top4 sample   feed4 0   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp4      top4 sample_b feed4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshare4   top4 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* ============================================================================
* Run and figures
* ============================================================================

.control
set num_threads=1
save thr4 guard4 xcomp4.hold
tran 0.5n 21.105u
meas tran before find v(thr4) at=944.8n
meas tran after  find v(thr4) at=21.1048u
meas tran guard  find v(guard4) at=21.1u
meas tran hold_before find v(xcomp4.hold) at=944.8n
meas tran hold_after  find v(xcomp4.hold) at=21.1048u
let hold_droop_mv = 1e3 * (hold_after - hold_before)
print hold_droop_mv

* A search that ran into its end or read a garbled decision has no answer
if abs(before) > 62m | abs(after - before) > 15.5m | guard > 0.5
  echo "the search ran into its end or read a decision that was neither high nor low"
else
  let drift_mv = 1e3 * abs(after - before)
  print drift_mv
end
.endc
