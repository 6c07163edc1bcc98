* ----------------------------------------------------------------------------
* bitcell.sp  Weight cell with its bottom-plate driver and Cu
* ----------------------------------------------------------------------------

.subckt bitcell wl bl blb x share top vref vdd vss

* ----------------------------------------------------------------------------
* Weight storage
* ----------------------------------------------------------------------------

* The cell is never read through its bit lines, so read stability sets no
* ratio. The long pull-ups cut the off-state leakage at ff_hot and leave the
* access devices an easy write.
xpu_q   q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpu_qb  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1.0  as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd_q   q    qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd_qb  qb   q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Access
xax_q   bl   wl   q    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xax_qb  blb  wl   qb   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ----------------------------------------------------------------------------
* Row gate
* ----------------------------------------------------------------------------

* nand = not (q and x and share)
xng_q   nand q     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xng_x   nand x     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xng_s   nand share vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns_s   nand share ns1  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_x   ns1  x     ns2  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns_q   ns2  q     vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* ----------------------------------------------------------------------------
* Bottom-plate driver
* ----------------------------------------------------------------------------

* The PMOS has source and well on vref, so its gate drive is 1.0 V at every
* supply. At ss_cold pfet_01v8 gives 22.5 kOhm um at l=0.15 and falls off
* steeply with length, so it is minimum length. Its width follows Cu: 12 um
* reached 0.25 % of VREF 5.9 ns after share rose at ss_cold with a 190 fF Cu
* (copy of the margin deck, MAC 1), so 16 um keeps that time for 255 fF.
xdrv_p  bottom nand vref vref sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xdrv_n  bottom nand vss  vss  sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* ----------------------------------------------------------------------------
* Unit capacitor
* ----------------------------------------------------------------------------

* Cu is w=l=11.1, 254.9 fF at tt. The MOS and wire load on the top net does
* not follow the MIM corner, so its share of the top plate sets how far the
* gain moves between the MIM corners. At 7.8 um that share was 10 % and moved
* the MAC 14 level by 11.5 mV between tt and ff_hot; with the comparators'
* 4/4 um input switches it is 330 fF, 7 % of a 4.59 pF top plate at 11.1 um.
* The top plate (c0, capm) is on the shared top net and the met3 bottom plate
* (c1) on the driver, so the plate parasitic to substrate stays off the
* summing node.
xcu     top  bottom sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* Estimated wire loads: met3 bottom plate and its route to the driver, and
* this cell's length of the met4 top net
cw_bottom bottom vss 3f
cw_top    top    vss 1f

.ends bitcell
