* ----------------------------------------------------------------------------
* column_rig.inc  Supplies, user inputs, RTL sequencer and the column
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and references
* ============================================================================

vvdd      vdd      0    {vdd}

.include references.inc

* ============================================================================
* User inputs through a 1 kOhm source impedance
* ============================================================================

rclk      clk_src  clk  50
rrst_n    rst_n_src rst_n 1k
rwake     wake_src wake 1k
rtest     test_src test 1k
rwen      wen_src wen 1k
rwdata    wdata_src wdata 1k
rwl0      wl0_src wl0 1k
rwl1      wl1_src wl1 1k
rwl2      wl2_src wl2 1k
rwl3      wl3_src wl3 1k
rwl4      wl4_src wl4 1k
rwl5      wl5_src wl5 1k
rwl6      wl6_src wl6 1k
rwl7      wl7_src wl7 1k
rwl8      wl8_src wl8 1k
rwl9      wl9_src wl9 1k
rwl10     wl10_src wl10 1k
rwl11     wl11_src wl11 1k
rwl12     wl12_src wl12 1k
rwl13     wl13_src wl13 1k
rwl14     wl14_src wl14 1k
rwl15     wl15_src wl15 1k
rx0       x0_src x0 1k
rx1       x1_src x1 1k
rx2       x2_src x2 1k
rx3       x3_src x3 1k
rx4       x4_src x4 1k
rx5       x5_src x5 1k
rx6       x6_src x6 1k
rx7       x7_src x7 1k
rx8       x8_src x8 1k
rx9       x9_src x9 1k
rx10      x10_src x10 1k
rx11      x11_src x11 1k
rx12      x12_src x12 1k
rx13      x13_src x13 1k
rx14      x14_src x14 1k
rx15      x15_src x15 1k

* Estimated wire loads
cw_clk    clk      0 20f
cw_rst_n  rst_n 0 5f
cw_wake   wake 0 5f
cw_test   test 0 5f
cw_wen    wen 0 5f
cw_wdata  wdata 0 5f
cw_wl0    wl0 0 5f
cw_wl1    wl1 0 5f
cw_wl2    wl2 0 5f
cw_wl3    wl3 0 5f
cw_wl4    wl4 0 5f
cw_wl5    wl5 0 5f
cw_wl6    wl6 0 5f
cw_wl7    wl7 0 5f
cw_wl8    wl8 0 5f
cw_wl9    wl9 0 5f
cw_wl10   wl10 0 5f
cw_wl11   wl11 0 5f
cw_wl12   wl12 0 5f
cw_wl13   wl13 0 5f
cw_wl14   wl14 0 5f
cw_wl15   wl15 0 5f
cw_x0     x0 0 5f
cw_x1     x1 0 5f
cw_x2     x2 0 5f
cw_x3     x3 0 5f
cw_x4     x4 0 5f
cw_x5     x5 0 5f
cw_x6     x6 0 5f
cw_x7     x7 0 5f
cw_x8     x8 0 5f
cw_x9     x9 0 5f
cw_x10    x10 0 5f
cw_x11    x11 0 5f
cw_x12    x12 0 5f
cw_x13    x13 0 5f
cw_x14    x14 0 5f
cw_x15    x15 0 5f

* ============================================================================
* Sequencer RTL through d_cosim
* ============================================================================

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

ainputs
+ [clk rst_n wake test dec7 dec6 dec5 dec4
+ dec3 dec2 dec1 wl15 wl14 wl13 wl12 wl11
+ wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3
+ wl2 wl1 wl0 wdata wen]
+ [d_clk d_rst_n d_wake d_test d_dec7 d_dec6 d_dec5 d_dec4
+ d_dec3 d_dec2 d_dec1 d_wl15 d_wl14 d_wl13 d_wl12 d_wl11
+ d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3
+ d_wl2 d_wl1 d_wl0 d_wdata d_wen]
+ to_digital

* Port order of module sequencer: inputs, then outputs, each vector MSB first
asequencer
+ [d_clk d_rst_n d_wake d_test d_dec7 d_dec6 d_dec5 d_dec4
+ d_dec3 d_dec2 d_dec1 d_wl15 d_wl14 d_wl13 d_wl12 d_wl11
+ d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3
+ d_wl2 d_wl1 d_wl0 d_wdata d_wen]
+ [d_pre_in d_share_in d_clk_en d_cal_in d_hpre_in d_coarse_in d_sleep_in d_ladder_off_in
+ d_wordline_in15 d_wordline_in14 d_wordline_in13 d_wordline_in12 d_wordline_in11 d_wordline_in10 d_wordline_in9 d_wordline_in8
+ d_wordline_in7 d_wordline_in6 d_wordline_in5 d_wordline_in4 d_wordline_in3 d_wordline_in2 d_wordline_in1 d_wordline_in0
+ d_bl_data_in d_bl_write_in d_code2 d_code1 d_code0 d_valid d_ready d_tdo]
+ sequencer

aoutputs
+ [d_pre_in d_share_in d_clk_en d_cal_in d_hpre_in d_coarse_in d_sleep_in d_ladder_off_in
+ d_wordline_in15 d_wordline_in14 d_wordline_in13 d_wordline_in12 d_wordline_in11 d_wordline_in10 d_wordline_in9 d_wordline_in8
+ d_wordline_in7 d_wordline_in6 d_wordline_in5 d_wordline_in4 d_wordline_in3 d_wordline_in2 d_wordline_in1 d_wordline_in0
+ d_bl_data_in d_bl_write_in d_code2 d_code1 d_code0 d_valid d_ready d_tdo]
+ [pre_in share_in clk_en cal_in hpre_in coarse_in sleep_in ladder_off_in
+ wordline_in15 wordline_in14 wordline_in13 wordline_in12 wordline_in11 wordline_in10 wordline_in9 wordline_in8
+ wordline_in7 wordline_in6 wordline_in5 wordline_in4 wordline_in3 wordline_in2 wordline_in1 wordline_in0
+ bl_data_in bl_write_in code2 code1 code0 valid ready tdo]
+ to_analog

* ============================================================================
* Column
* ============================================================================

.include ../spice/column.sp

xcol vdd 0 vpre vref vladder clk
+ x0 x1 x2 x3 x4 x5 x6 x7
+ x8 x9 x10 x11 x12 x13 x14 x15
+ pre_in share_in clk_en cal_in hpre_in coarse_in sleep_in ladder_off_in
+ wordline_in0 wordline_in1 wordline_in2 wordline_in3 wordline_in4 wordline_in5 wordline_in6 wordline_in7
+ wordline_in8 wordline_in9 wordline_in10 wordline_in11 wordline_in12 wordline_in13 wordline_in14 wordline_in15
+ bl_data_in bl_write_in
+ dec1 dec2 dec3 dec4 dec5 dec6 dec7
+ column
