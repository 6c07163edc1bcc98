Wesmar thresholds bench: comparators 1, 4 and 7 searched inside the column
* ----------------------------------------------------------------------------
* thresholds.sp  Calibrated thresholds searched inside the whole column
* ----------------------------------------------------------------------------

.include thresholds_stimulus.inc
.include column_rig.inc
.include search.inc

* ============================================================================
* Schedule
* ============================================================================

* Conversion c has its comparator clock at first_compare + c * 40 ns. The
* searches follow calibration at once: conversions 0 to 11 hold MAC 14 for
* comparator 7, 12 to 23 MAC 8 for comparator 4, and 24 to 35 MAC 2 for
* comparator 1. Each search takes one step a conversion, 12 in all, with a
* first stride of 32 mV at the top plate and each later one 0.55 of the last.
.param period      = 10n
.param spacing     = {4 * period}
.param first_clock = {first_compare - 2 * period}
.param ratio       = 0.55

* Update pulses sit 1.5 ns into clock 3, when share is low and the search
* plate is at ground, so the level moves while no comparator can see it. The
* output latch then holds a decision that regenerated 10 ns before.
* search_area is the pulse's area (1 ns flat, 0.1 ns edges).
.param search_area = 1.1n

* The search plate moves the top plate by 302 fF / 4.89 pF = 0.0617 of its
* level at tt, so a 32 mV stride at the top plate is 0.519 V at the plate.
* The start levels put MAC 14, 8 and 2 on taps 7, 4 and 1 at tt.
.param gain   = 0.0617
.param stride = {32m / gain}
.param start7 = 0.332
.param start4 = 0
.param start1 = -0.339

* ============================================================================
* Bench clock and decision loads
* ============================================================================

vclk      clk_pulse 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclkbuf   clk_pulse 0 0 vdd vdd clk_src sky130_fd_sc_hd__clkbuf_4

cload1    dec1     0 2f
cload2    dec2     0 2f
cload3    dec3     0 2f
cload4    dec4     0 2f
cload5    dec5     0 2f
cload6    dec6     0 2f
cload7    dec7     0 2f

* ============================================================================
* Searches
* ============================================================================

vwindow   window   0 pulse(0 1 {first_compare + period + 1.5n} 0.1n 0.1n 1n {spacing})
bindex    index    0 v = floor((time - first_clock) / spacing)

bupdate7  update7  0 v = v(window) * (v(index) >= 0  && v(index) <= 10 ? stride * pow(ratio, v(index))      : 0)
bupdate4  update4  0 v = v(window) * (v(index) >= 12 && v(index) <= 22 ? stride * pow(ratio, v(index) - 12) : 0)
bupdate1  update1  0 v = v(window) * (v(index) >= 24 && v(index) <= 34 ? stride * pow(ratio, v(index) - 24) : 0)

vstart7   start7   0 {start7}
vstart4   start4   0 {start4}
vstart1   start1   0 {start1}

xsearch7  start7 dec7 window update7 0 0 level7 guard7 vdd search
xsearch4  start4 dec4 window update4 0 0 level4 guard4 vdd search
xsearch1  start1 dec1 window update1 0 0 level1 guard1 vdd search

* ============================================================================
* Search plate
* ============================================================================

* A seventeenth bitcell's plate on the top net, driven through 100 Ohm to the
* level of the running search while share is high and to ground while it is
* low. The drive follows the column's own share buffer, edges included.
bdrive    drive    0 v = v(xcol.share) / v(vdd) *
+         (v(index) < 12 ? v(level7) : v(index) < 24 ? v(level4) : v(level1))
rdrive    drive    plate 100
xplate    xcol.top plate sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ============================================================================
* Run
* ============================================================================

* As in the column deck, whose two runs stopped on a clock edge without them,
* with its tolerances and step limit (Sign-off configuration, simulator
* settings)
.option rshunt=1e13 xmu=0.45 klu reltol=1e-3

.csparam tstop={tstop}

.control
set num_threads=1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save wake xcol.cclk xcol.top xcol.tap1 xcol.tap4 xcol.tap7 dec1 dec4 dec7
tran 0.5n $&tstop 0 0.1n
let cclk = v(xcol.cclk)
let top = v(xcol.top)
let tap1 = v(xcol.tap1)
let tap4 = v(xcol.tap4)
let tap7 = v(xcol.tap7)
wrdata thresholds.dat wake cclk top tap1 tap4 tap7 dec1 dec4 dec7
.endc

.end
