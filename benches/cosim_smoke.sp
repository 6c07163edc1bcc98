Sequencer RTL under d_cosim, smoke test
* ----------------------------------------------------------------------------
* cosim_smoke.sp  Sequencer RTL in ngspice behind bridges
* ----------------------------------------------------------------------------

.param vdd=1.8
.param period=10n edge=100p

* ============================================================================
* Bench sources
* ============================================================================

* 100 MHz clock with its first rising edge at 5 ns
vclk    clk_src   0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
rclk    clk_src   clk 200

* User inputs move on falling edges: reset ends at 15 ns, wake rises at 40 ns
* and falls at 1352 ns, and row 3 is written with a 1 from 960 ns for five clocks.
vrst    rst_src   0 pwl(0 0 15n 0 15.1n {vdd})
vwake   wake_src  0 pwl(0 0 40n 0 40.1n {vdd} 1352n {vdd} 1352.1n 0)
vwl3    wl3_src   0 pwl(0 0 960n 0 960.1n {vdd} 1010n {vdd} 1010.1n 0)
vwdata  wdata_src 0 pwl(0 0 960n 0 960.1n {vdd} 1010n {vdd} 1010.1n 0)
vwen    wen_src   0 pwl(0 0 960n 0 960.1n {vdd} 1010n {vdd} 1010.1n 0)
rrst    rst_src   rst_n 1k
rwake   wake_src  wake  1k
rwl3    wl3_src   wl3   1k
rwdata  wdata_src wdata 1k
rwen    wen_src   wen   1k
vlow    low       0     0

* Estimated wire loads
cclk    clk   0 10f
crst    rst_n 0 5f
cwake   wake  0 5f
cwl3    wl3   0 5f
cwdata  wdata 0 5f
cwen    wen   0 5f

* ============================================================================
* Sequencer
* ============================================================================

* One threshold, no band: a band would pass 0, x and 1 to Icarus on each
* rising clock, and a 0 to x step is itself a posedge, so every flop would
* be clocked twice.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* signoff replaces $ROOT by the project's root. A plain run needs the same
* substitution, because ngspice lowercases the string and opens it from the
* folder it runs in.
.model sequencer  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

ainputs [clk rst_n wake low dec7 dec6 dec5 dec4 dec3 dec2 dec1 wl3 wdata wen low]
+       [d_clk d_rst_n d_wake d_test d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_wl3 d_wdata d_wen d_low]
+       to_digital

* Port order of module sequencer: inputs, then outputs, each vector MSB first
asequencer [d_clk d_rst_n d_wake d_test
+           d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1
+           d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_wl3 d_low d_low d_low
+           d_wdata d_wen]
+          [d_pre d_share d_clk_en d_cal d_hpre d_coarse d_sleep d_ladder_off
+           d_wordline15 d_wordline14 d_wordline13 d_wordline12 d_wordline11 d_wordline10 d_wordline9 d_wordline8
+           d_wordline7 d_wordline6 d_wordline5 d_wordline4 d_wordline3 d_wordline2 d_wordline1 d_wordline0
+           d_bl_data d_bl_write d_code2 d_code1 d_code0 d_valid d_ready d_tdo]
+          sequencer

aoutputs [d_pre d_share d_clk_en d_cal d_hpre d_coarse d_sleep d_ladder_off d_wordline3
+         d_bl_data d_bl_write d_code2 d_code1 d_code0 d_valid d_ready d_tdo]
+        [pre share clk_en cal hpre coarse sleep ladder_off wordline3
+         bl_data bl_write code2 code1 code0 valid ready tdo]
+        to_analog

* ============================================================================
* Comparator stand-in
* ============================================================================

* The kit clock gate (latch open while clk is low, then AND) makes the
* comparator clock. Each comparator clock advances a 3-bit count whose
* thermometer code is the seven decisions, so conversion n after 64
* calibration clocks reads code (n + 1) mod 8.
.model inverter d_inverter rise_delay=50p fall_delay=50p
.model latch    d_dlatch data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p
.model and2     d_and rise_delay=50p fall_delay=50p
.model toggle   d_tff clk_delay=100p set_delay=100p reset_delay=100p
.model high     d_pullup

ahigh   d_one high
aclk_n  d_clk d_clk_n inverter
agate   d_clk_en d_clk_n NULL NULL d_gate_en NULL latch
acclk   [d_clk d_gate_en] d_cclk and2
abit0   d_one d_cclk NULL NULL d_count0 d_count0_n toggle
abit1   d_one d_count0_n NULL NULL d_count1 d_count1_n toggle
abit2   d_one d_count1_n NULL NULL d_count2 d_count2_n toggle

.model fired1 d_lut rise_delay=100p fall_delay=100p table_values="01111111"
.model fired2 d_lut rise_delay=100p fall_delay=100p table_values="00111111"
.model fired3 d_lut rise_delay=100p fall_delay=100p table_values="00011111"
.model fired4 d_lut rise_delay=100p fall_delay=100p table_values="00001111"
.model fired5 d_lut rise_delay=100p fall_delay=100p table_values="00000111"
.model fired6 d_lut rise_delay=100p fall_delay=100p table_values="00000011"
.model fired7 d_lut rise_delay=100p fall_delay=100p table_values="00000001"
afired1 [d_count0 d_count1 d_count2] d_fired1 fired1
afired2 [d_count0 d_count1 d_count2] d_fired2 fired2
afired3 [d_count0 d_count1 d_count2] d_fired3 fired3
afired4 [d_count0 d_count1 d_count2] d_fired4 fired4
afired5 [d_count0 d_count1 d_count2] d_fired5 fired5
afired6 [d_count0 d_count1 d_count2] d_fired6 fired6
afired7 [d_count0 d_count1 d_count2] d_fired7 fired7

acomparators [d_fired1 d_fired2 d_fired3 d_fired4 d_fired5 d_fired6 d_fired7 d_cclk]
+            [dec1 dec2 dec3 dec4 dec5 dec6 dec7 cclk]
+            to_analog

* ============================================================================
* Run and figures
* ============================================================================

.csparam vdd={vdd}
.csparam period={period}

.option noinit

.control
set num_threads=1
tran 20p 1450n
let half = vdd / 2
meas tran t_awake       when v(sleep)=$&half fall=1
meas tran t_ready       when v(ready)=$&half rise=1
meas tran t_first_pre   when v(pre)=$&half rise=1
meas tran t_first_valid when v(valid)=$&half rise=1
meas tran pre_width     trig v(pre) val=$&half rise=1 targ v(pre) val=$&half fall=1
meas tran t_write       when v(wordline3)=$&half rise=1
meas tran write_width   trig v(wordline3) val=$&half rise=1 targ v(wordline3) val=$&half fall=1
meas tran write_data    find v(bl_data) when v(wordline3)=$&half fall=1
meas tran t_sleep       when v(sleep)=$&half rise=1 from=1352n
let ready_clocks = (t_ready - t_awake) / period
let valid_clocks = (t_first_valid - t_awake) / period
print ready_clocks valid_clocks
let n = 1
while n <= 12
  meas tran c2 find v(code2) when v(valid)=$&half fall=$&n
  meas tran c1 find v(code1) when v(valid)=$&half fall=$&n
  meas tran c0 find v(code0) when v(valid)=$&half fall=$&n
  let code = 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
  echo code$&n = $&code
  let n = n + 1
end
.endc

.end
