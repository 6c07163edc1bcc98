* ----------------------------------------------------------------------------
* column_switch.sp  Top-plate precharge, padding capacitor and write driver
* ----------------------------------------------------------------------------

.subckt column_switch top vpre pre wen wdata bl blb vdd vss

* ----------------------------------------------------------------------------
* Top-plate precharge
* ----------------------------------------------------------------------------

* Only 1.02 V of gate drive at ss_cold, less the body effect of vpre, so the
* switch is lvt. It brought a 3.4 pF top plate back from the MAC 15 level to
* within 0.01 mV of vpre by the end of precharge at ss_cold (copy of
* the margin deck).
xpre    top    pre    vpre vss  sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* A half-width dummy with both ends on top takes back the channel and overlap
* charge that the switch leaves on top at release. Its gate follows pre
* inverted, so it turns on only after the switch is off.
xpre_n  pre_b  pre    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpre_p  pre_b  pre    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdummy  top    pre_b  top  vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ----------------------------------------------------------------------------
* Padding capacitor
* ----------------------------------------------------------------------------

* Cpad + Cpar = 2 Cu. Cpar holds seven comparator inputs with their 2/2 um
* input switches, kick fingers and drawn wiring, the precharge switch and its
* dummy, and the top net's wire loads. Cpar does not follow the MIM corner,
* so the gain is 0.897 at ss_cold and 0.875 at ff_hot, and the margin at those
* two corners moves about 7 mV apart per um of Cpad's side. With each
* comparator's inputs on channel tracks of their own, which took about 3 fF
* of coupling off each positive input (Design notes, section 7.20), w=l=4.96
* left 17.31 and 18.53 mV, 5.30 left 18.47 and 17.34 mV, and 5.14 sets them
* near 17.91 mV (margin bench, extracted calcomp, 2026-12-30; section 2.7).
* The calcomp's schematic alone needed w=l=9.3.
xpad    top    vss    sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14

* Estimated wire load of the top net from the array to the comparators
cw_top  top    vss    10f

* ----------------------------------------------------------------------------
* Write driver
* ----------------------------------------------------------------------------

xwen_n  wen_b  wen    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xwen_p  wen_b  wen    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdat_n  data_b wdata  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdat_p  data_b wdata  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* bl = wdata while wen is high
xbl_p1  blp1   data_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbl_p2  bl     wen_b  blp1 vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbl_n2  bl     wen    bln1 vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbl_n1  bln1   data_b vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* blb = not wdata while wen is high
xblb_p1 blbp1  wdata  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xblb_p2 blb    wen_b  blbp1 vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xblb_n2 blb    wen    blbn1 vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xblb_n1 blbn1  wdata  vss  vss  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Keepers hold both bit lines high while wen is low, so they never float
xkeep_bl  bl   vss    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkeep_blb blb  vss    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Estimated wire load of each bit line along 16 cells
cw_bl   bl     vss    8f
cw_blb  blb    vss    8f

.ends column_switch
