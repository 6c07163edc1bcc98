Wesmar model bench: null trim, thresholds at forced trims and pump steps
* ----------------------------------------------------------------------------
* model_blocks.sp  Block runs that give the threshold model its parameters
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

* Hold and bias are forced to tap +- trim / 2 by an ideal bench-side source,
* as in the steps bench. Clock k rises at edge(k).
*
*   clocks   cal    force              measurement
*   1-10     high   trim search        null trim in calibration (search on
*                                      the trim, both inputs on the copies)
*   11-12    low    null trim          released at clock 12
*   13-21    low    none               threshold at the null trim
*   22-23    low    zero trim          released at clock 23
*   24-32    low    none               threshold at zero trim (uncalibrated)
*   33-54    steps  +0.15 V, -0.15 V   one coarse step down and up and one
*                                      fine step down and up at each trim
*
* A step's decision is made in conversion on a plate pushed 0.15 V above or
* below the threshold, and cal rises 2 ns after its clock edge, so that the
* pump acts on it, as in the steps bench. Each step is read two clocks after
* the one before it, so that the part of a step that lands in the next clock
* is read with it. The steps are read before clocks 36, 38, 40, 42 and 44 at
* +0.15 V and 47, 49, 51, 53 and 55 at -0.15 V.
.param period = 10n
.func edge(k) {5n + k * period}
.func late(k) {edge(k) + 0.3n}
.func step(k) {edge(k) + 2n}
.param search_area = 1.1n
.param wide = 32m
.param trim_wide = 128m
.param spread = 0.15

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
vhpre     hpre_src   0 pwl(0 {vdd} {late(0)} {vdd} {late(0)+0.1n} 0)
rhpre     hpre_src   hpre 500
vcal      cal_src    0 pwl(0 {vdd} {late(11)} {vdd} {late(11)+0.1n} 0
+   {step(36)} 0 {step(36)+0.1n} {vdd} {late(37)} {vdd} {late(37)+0.1n} 0
+   {step(38)} 0 {step(38)+0.1n} {vdd} {late(39)} {vdd} {late(39)+0.1n} 0
+   {step(40)} 0 {step(40)+0.1n} {vdd} {late(41)} {vdd} {late(41)+0.1n} 0
+   {step(42)} 0 {step(42)+0.1n} {vdd} {late(43)} {vdd} {late(43)+0.1n} 0
+   {step(47)} 0 {step(47)+0.1n} {vdd} {late(48)} {vdd} {late(48)+0.1n} 0
+   {step(49)} 0 {step(49)+0.1n} {vdd} {late(50)} {vdd} {late(50)+0.1n} 0
+   {step(51)} 0 {step(51)+0.1n} {vdd} {late(52)} {vdd} {late(52)+0.1n} 0
+   {step(53)} 0 {step(53)+0.1n} {vdd} {late(54)} {vdd} {late(54)+0.1n} 0)
rcal      cal_src    cal 500
vcoarse   coarse_src 0 pwl(0 0
+   {step(36)} 0 {step(36)+0.1n} {vdd} {late(37)} {vdd} {late(37)+0.1n} 0
+   {step(38)} 0 {step(38)+0.1n} {vdd} {late(39)} {vdd} {late(39)+0.1n} 0
+   {step(47)} 0 {step(47)+0.1n} {vdd} {late(48)} {vdd} {late(48)+0.1n} 0
+   {step(49)} 0 {step(49)+0.1n} {vdd} {late(50)} {vdd} {late(50)+0.1n} 0)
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
* Searches
* ============================================================================

vwindow   window 0 pulse(0 1 {edge(0)+6n} 0.1n 0.1n 1n {period})
bclock    clock  0 v = floor((time - 5n) / {period})

* Trim search in calibration: a high decision lowers the trim, as the pump does
btstride  tstride 0 v = v(clock) >= 1 && v(clock) <= 10 ? trim_wide * pow(0.5, v(clock) - 1) : 0
btupdate  tupdate 0 v = v(window) * v(tstride)
btgate    tgate   0 v = v(window) * (v(tstride) > 0 ? 1 : 0)

xtrims1   0 out1 tgate tupdate 0 0 null1 tguard1 vdd search
xtrims4   0 out4 tgate tupdate 0 0 null4 tguard4 vdd search
xtrims7   0 out7 tgate tupdate 0 0 null7 tguard7 vdd search

* Threshold searches in conversion
bstride   stride 0 v =
+   (v(clock) >= 13 && v(clock) <= 21 ? wide * pow(0.5, v(clock) - 13) : 0) +
+   (v(clock) >= 24 && v(clock) <= 32 ? wide * pow(0.5, v(clock) - 24) : 0)
bupdate   update 0 v = v(window) * v(stride)
bgate     gate   0 v = v(window) * (v(stride) > 0 ? 1 : 0)
vrestart  restart 0 pwl(0 0 {edge(22)+0.5n} 0 {edge(22)+0.6n} 1 {edge(23)+5n} 1 {edge(23)+5.1n} 0)

xsearch1  tap1 out1 gate update restart 0 level1 guard1 vdd search
xsearch4  tap4 out4 gate update restart 0 level4 guard4 vdd search
xsearch7  tap7 out7 gate update restart 0 level7 guard7 vdd search

* ============================================================================
* Forced trim
* ============================================================================

* force is 1 while the trim is forced. The forced trim is the trim search's
* while nulled is 1, and fixed after that: zero, then the two step trims.
vforce    force 0 pwl(0 1 {edge(12)+5n} 1 {edge(12)+5.1n} 0
+   {edge(22)+0.5n} 0 {edge(22)+0.6n} 1 {edge(23)+5n} 1 {edge(23)+5.1n} 0
+   {edge(33)+0.5n} 0 {edge(33)+0.6n} 1 {edge(34)+5n} 1 {edge(34)+5.1n} 0
+   {edge(44)+0.5n} 0 {edge(44)+0.6n} 1 {edge(45)+5n} 1 {edge(45)+5.1n} 0)
vnulled   nulled 0 pwl(0 1 {edge(22)} 1 {edge(22)+0.1n} 0)
vfixed    fixed  0 pwl(0 0 {edge(33)} 0 {edge(33)+0.1n} {spread} {edge(44)} {spread} {edge(44)+0.1n} {-spread})

bwant1    want1 0 v = v(nulled) * v(null1) + v(fixed)
bwant4    want4 0 v = v(nulled) * v(null4) + v(fixed)
bwant7    want7 0 v = v(nulled) * v(null7) + v(fixed)

bforceh1  0 xcomp1.hold i = 2m * v(force) * (v(tap1) + 0.5 * v(want1) - v(xcomp1.hold))
bforceb1  0 xcomp1.bias i = 2m * v(force) * (v(tap1) - 0.5 * v(want1) - v(xcomp1.bias))
bforceh4  0 xcomp4.hold i = 2m * v(force) * (v(tap4) + 0.5 * v(want4) - v(xcomp4.hold))
bforceb4  0 xcomp4.bias i = 2m * v(force) * (v(tap4) - 0.5 * v(want4) - v(xcomp4.bias))
bforceh7  0 xcomp7.hold i = 2m * v(force) * (v(tap7) + 0.5 * v(want7) - v(xcomp7.hold))
bforceb7  0 xcomp7.bias i = 2m * v(force) * (v(tap7) - 0.5 * v(want7) - v(xcomp7.bias))

* ============================================================================
* Plates
* ============================================================================

* In the step trims the plates sit 0.15 V above their thresholds, so that
* every decision is quick and high, and 0.15 V below for a step up.
vpush     push 0 pwl(0 0 {edge(33)} 0 {edge(33)+0.1n} 0.15
+   {edge(37)+2n} 0.15 {edge(37)+2.1n} -0.15 {step(38)} -0.15 {step(38)+0.1n} 0.15
+   {edge(41)+2n} 0.15 {edge(41)+2.1n} -0.15 {step(42)} -0.15 {step(42)+0.1n} 0.15
+   {edge(48)+2n} 0.15 {edge(48)+2.1n} -0.15 {step(49)} -0.15 {step(49)+0.1n} 0.15
+   {edge(52)+2n} 0.15 {edge(52)+2.1n} -0.15 {step(53)} -0.15 {step(53)+0.1n} 0.15)

bplate1   plate1 0 v = v(level1) + v(push)
bplate4   plate4 0 v = v(level4) + v(push)
bplate7   plate7 0 v = v(level7) + v(push)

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
save clk out1 out4 out7 thr1 thr4 thr7 trim1 trim4 trim7 null1 null4 null7
+    guard1 guard4 guard7 tguard1 tguard4 tguard7
tran 0.5n 555.1n 0 0.1n
wrdata model_blocks.dat clk out1 out4 out7 thr1 thr4 thr7 trim1 trim4 trim7 null1 null4 null7
+    guard1 guard4 guard7 tguard1 tguard4 tguard7
echo "model_blocks done"
.endc

.end
