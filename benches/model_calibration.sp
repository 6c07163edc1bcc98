Wesmar model bench: thresholds after calibration at taps 1, 4 and 7
* ----------------------------------------------------------------------------
* model_calibration.sp  Calibration as in the column, then threshold search
* ----------------------------------------------------------------------------

* The model bench fills in @HEADER@, @NETLIST@ and @ROOT@ and runs this deck
* in its own folder.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ladder.sp
.include @ROOT@/benches/search.inc

* ============================================================================
* Schedule
* ============================================================================

* As in the offset bench: 16 clocks of hold precharge, cal high from clock 14,
* coarse steps in clocks 16 to 31 and fine steps to clock 79, then a threshold
* search over clocks 82 to 90. No threshold is searched during the hold
* precharge. The plates sit 50 mV above their taps there instead, so that
* those decisions are quick.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}
.param search_area = 1.1n
.param wide = 32m

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}
.include @ROOT@/benches/references.inc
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

vsample   sample   0 pulse(0 {vdd} {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})
vsample_b sample_b 0 pulse({vdd} 0 {edge(0)+5.5n} 0.1n 0.1n 3.4n {period})

* ============================================================================
* Circuit
* ============================================================================

.include @ROOT@/benches/model_circuit.inc

* ============================================================================
* Search
* ============================================================================

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})
bstride   stride 0 v = v(clock) >= 82 && v(clock) <= 90 ? wide * pow(0.5, v(clock) - 82) : 0
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)
vrestart  restart 0 pwl(0 0 {edge(80)+0.5n} 0 {edge(80)+0.6n} 1 {edge(81)+5n} 1 {edge(81)+5.1n} 0)
vstart    start   0 0
vaside    aside   0 pwl(0 50m {edge(13)} 50m {edge(13)+0.1n} 0)

xsearch1  tap1 out1 gate update restart start level1 guard1 vdd search
xsearch4  tap4 out4 gate update restart start level4 guard4 vdd search
xsearch7  tap7 out7 gate update restart start level7 guard7 vdd search

bplate1   plate1 0 v = v(level1) + v(aside)
bplate4   plate4 0 v = v(level4) + v(aside)
bplate7   plate7 0 v = v(level7) + v(aside)

bthr1     thr1 0 v = v(top1) - v(tap1)
bthr4     thr4 0 v = v(top4) - v(tap4)
bthr7     thr7 0 v = v(top7) - v(tap7)
btrim1    trim1 0 v = v(xcomp1.hold) - v(xcomp1.bias)
btrim4    trim4 0 v = v(xcomp4.hold) - v(xcomp4.bias)
btrim7    trim7 0 v = v(xcomp7.hold) - v(xcomp7.bias)

* ============================================================================
* Run
* ============================================================================

* reltol 1e-3 with a 0.1 ns step limit, as in the offset deck, in place of
* the configuration's 1e-4 at 0.5 ns (Design notes, section 6.35). The deck
* stays on ngspice's default Sparse solver: on KLU, with rshunt and the
* damped trapezoidal rule or without, its transient stopped with the
* timestep collapsed in its first clocks. trtol is 14, as in the offset deck
* (section 6.36).
.option reltol=1e-3 trtol=14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk out1 out4 out7 thr1 thr4 thr7 trim1 trim4 trim7 guard1 guard4 guard7
tran 0.5n 915.1n 0 0.1n
wrdata model_calibration.dat clk out1 out4 out7 thr1 thr4 thr7 trim1 trim4 trim7 guard1 guard4 guard7
echo "model_calibration done"
.endc

.end
