* ----------------------------------------------------------------------------
* calcomp.sp  Calibrated comparator behind its sleep header
* ----------------------------------------------------------------------------

.include comparator.sp
.include calibration.sp

.subckt calcomp top tap clk pre cal hpre coarse sleep out vdd vss

* ============================================================================
* Sleep header
* ============================================================================

* Every n-well stays on vdd, so that the switches on top, tap and hold never
* forward-bias a well while the awake rail is down.
* The header and the awake rail's decoupling carry the calibration gates'
* drawn wiring: with an 8 um header and 392 fF the extracted rail sagged by
* 100 to 170 mV during each pump sequence at tt, and at ss_cold the sequence
* ran into the next decision (steps bench, extracted). The 24 um header and
* 800 fF plate shrink that error at ss_cold but do not remove it.
xheader   awake sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xdecap    awake vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ============================================================================
* Comparator and calibration
* ============================================================================

xcore     inp inn bias hold clk decision decision_b ready awake vss vdd comparator
xtrim     top tap inp inn bias hold decision decision_b ready clk pre cal hpre coarse awake vss vdd calibration

* ============================================================================
* Output
* ============================================================================

xout_p    out decision_b awake vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xout_n    out decision_b vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.52 pd=2.52

* Holds out low in sleep, when the awake rail has collapsed
xout_rest out sleep      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends calcomp
