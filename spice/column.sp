* ----------------------------------------------------------------------------
* column.sp  Wesmar 16-row column with its read-out
* ----------------------------------------------------------------------------

* The blocks' subcircuits come from their own files, which the benches'
* sign-off configuration supplies, so this file includes none of them.

.subckt column vdd vss vpre vref vladder clk
+ x0 x1 x2 x3 x4 x5 x6 x7
+ x8 x9 x10 x11 x12 x13 x14 x15
+ pre_in share_in clk_en cal_in hpre_in coarse_in sleep_in ladder_off_in
+ wordline_in0 wordline_in1 wordline_in2 wordline_in3 wordline_in4 wordline_in5 wordline_in6 wordline_in7
+ wordline_in8 wordline_in9 wordline_in10 wordline_in11 wordline_in12 wordline_in13 wordline_in14 wordline_in15
+ bl_data_in bl_write_in
+ dec1 dec2 dec3 dec4 dec5 dec6 dec7

* ============================================================================
* Comparator clock
* ============================================================================

* The gate's latch is transparent while clk is low, so clk_en must move on the falling edge.
xgate     clk clk_en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
xcclk     gclk vss vss vdd vdd cclk        sky130_fd_sc_hd__clkbuf_8

* ============================================================================
* Phase and control buffers
* ============================================================================

xpre      pre_in        vss vss vdd vdd pre      sky130_fd_sc_hd__buf_4
xshare    share_in      vss vss vdd vdd share    sky130_fd_sc_hd__buf_8
xcal      cal_in        vss vss vdd vdd cal      sky130_fd_sc_hd__buf_4
xhpre     hpre_in       vss vss vdd vdd hpre     sky130_fd_sc_hd__buf_4
xcoarse   coarse_in     vss vss vdd vdd coarse   sky130_fd_sc_hd__buf_4
xsleep    sleep_in      vss vss vdd vdd sleep    sky130_fd_sc_hd__buf_4
xladder_b ladder_off_in vss vss vdd vdd enable_b sky130_fd_sc_hd__buf_1
xbl_data  bl_data_in    vss vss vdd vdd bl_data  sky130_fd_sc_hd__buf_2
xbl_write bl_write_in   vss vss vdd vdd bl_write sky130_fd_sc_hd__buf_2

* Word-line drivers
xwl0      wordline_in0  vss vss vdd vdd wl0  sky130_fd_sc_hd__buf_2
xwl1      wordline_in1  vss vss vdd vdd wl1  sky130_fd_sc_hd__buf_2
xwl2      wordline_in2  vss vss vdd vdd wl2  sky130_fd_sc_hd__buf_2
xwl3      wordline_in3  vss vss vdd vdd wl3  sky130_fd_sc_hd__buf_2
xwl4      wordline_in4  vss vss vdd vdd wl4  sky130_fd_sc_hd__buf_2
xwl5      wordline_in5  vss vss vdd vdd wl5  sky130_fd_sc_hd__buf_2
xwl6      wordline_in6  vss vss vdd vdd wl6  sky130_fd_sc_hd__buf_2
xwl7      wordline_in7  vss vss vdd vdd wl7  sky130_fd_sc_hd__buf_2
xwl8      wordline_in8  vss vss vdd vdd wl8  sky130_fd_sc_hd__buf_2
xwl9      wordline_in9  vss vss vdd vdd wl9  sky130_fd_sc_hd__buf_2
xwl10     wordline_in10 vss vss vdd vdd wl10 sky130_fd_sc_hd__buf_2
xwl11     wordline_in11 vss vss vdd vdd wl11 sky130_fd_sc_hd__buf_2
xwl12     wordline_in12 vss vss vdd vdd wl12 sky130_fd_sc_hd__buf_2
xwl13     wordline_in13 vss vss vdd vdd wl13 sky130_fd_sc_hd__buf_2
xwl14     wordline_in14 vss vss vdd vdd wl14 sky130_fd_sc_hd__buf_2
xwl15     wordline_in15 vss vss vdd vdd wl15 sky130_fd_sc_hd__buf_2

* ============================================================================
* Array
* ============================================================================

xcell0    wl0  bl blb x0  share top vref vdd vss bitcell
xcell1    wl1  bl blb x1  share top vref vdd vss bitcell
xcell2    wl2  bl blb x2  share top vref vdd vss bitcell
xcell3    wl3  bl blb x3  share top vref vdd vss bitcell
xcell4    wl4  bl blb x4  share top vref vdd vss bitcell
xcell5    wl5  bl blb x5  share top vref vdd vss bitcell
xcell6    wl6  bl blb x6  share top vref vdd vss bitcell
xcell7    wl7  bl blb x7  share top vref vdd vss bitcell
xcell8    wl8  bl blb x8  share top vref vdd vss bitcell
xcell9    wl9  bl blb x9  share top vref vdd vss bitcell
xcell10   wl10 bl blb x10 share top vref vdd vss bitcell
xcell11   wl11 bl blb x11 share top vref vdd vss bitcell
xcell12   wl12 bl blb x12 share top vref vdd vss bitcell
xcell13   wl13 bl blb x13 share top vref vdd vss bitcell
xcell14   wl14 bl blb x14 share top vref vdd vss bitcell
xcell15   wl15 bl blb x15 share top vref vdd vss bitcell
xswitch   top vpre pre bl_write bl_data bl blb vdd vss column_switch

* ============================================================================
* Ladder and comparators
* ============================================================================

xladder   vpre vladder enable_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss ladder
xcomp1    top tap1 cclk pre cal hpre coarse sleep out1 vdd vss calcomp
xcomp2    top tap2 cclk pre cal hpre coarse sleep out2 vdd vss calcomp
xcomp3    top tap3 cclk pre cal hpre coarse sleep out3 vdd vss calcomp
xcomp4    top tap4 cclk pre cal hpre coarse sleep out4 vdd vss calcomp
xcomp5    top tap5 cclk pre cal hpre coarse sleep out5 vdd vss calcomp
xcomp6    top tap6 cclk pre cal hpre coarse sleep out6 vdd vss calcomp
xcomp7    top tap7 cclk pre cal hpre coarse sleep out7 vdd vss calcomp

* Decision buffers, the sequencer's load
xdec1     out1 vss vss vdd vdd dec1 sky130_fd_sc_hd__buf_1
xdec2     out2 vss vss vdd vdd dec2 sky130_fd_sc_hd__buf_1
xdec3     out3 vss vss vdd vdd dec3 sky130_fd_sc_hd__buf_1
xdec4     out4 vss vss vdd vdd dec4 sky130_fd_sc_hd__buf_1
xdec5     out5 vss vss vdd vdd dec5 sky130_fd_sc_hd__buf_1
xdec6     out6 vss vss vdd vdd dec6 sky130_fd_sc_hd__buf_1
xdec7     out7 vss vss vdd vdd dec7 sky130_fd_sc_hd__buf_1

* ============================================================================
* Estimated wire loads
* ============================================================================

* Metal lengths from a floorplan of 16 rows at a 12 um pitch beside seven
* comparators at a 25 um pitch, at about 0.1 fF per um of track.
cw_top    top      vss 30f
cw_bl     bl       vss 20f
cw_blb    blb      vss 20f
cw_share  share    vss 20f
cw_cclk   cclk     vss 18f
cw_cal    cal      vss 18f
cw_hpre   hpre     vss 18f
cw_coarse coarse   vss 18f
cw_sleep  sleep    vss 18f
cw_pre    pre      vss 18f
cw_tap1   tap1     vss 5f
cw_tap2   tap2     vss 5f
cw_tap3   tap3     vss 5f
cw_tap4   tap4     vss 5f
cw_tap5   tap5     vss 5f
cw_tap6   tap6     vss 5f
cw_tap7   tap7     vss 5f
cw_wl0    wl0      vss 3f
cw_wl1    wl1      vss 3f
cw_wl2    wl2      vss 3f
cw_wl3    wl3      vss 3f
cw_wl4    wl4      vss 3f
cw_wl5    wl5      vss 3f
cw_wl6    wl6      vss 3f
cw_wl7    wl7      vss 3f
cw_wl8    wl8      vss 3f
cw_wl9    wl9      vss 3f
cw_wl10   wl10     vss 3f
cw_wl11   wl11     vss 3f
cw_wl12   wl12     vss 3f
cw_wl13   wl13     vss 3f
cw_wl14   wl14     vss 3f
cw_wl15   wl15     vss 3f

.ends column
