Wesmar column bench: wake-up, calibration and every MAC value
* ----------------------------------------------------------------------------
* column.sp  Whole column with the RTL sequencer, codes and settling
* ----------------------------------------------------------------------------

.include column_stimulus.inc
.include column_rig.inc

* 100 MHz bench clock with 100 ps edges, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)

.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk wake valid code0 code1 code2 xcol.cclk dec1 dec2 dec3 dec4 dec5 dec6 dec7
tran 0.5n $&tstop
let cclk = v(xcol.cclk)
wrdata column.dat clk wake valid code0 code1 code2 cclk dec1 dec2 dec3 dec4 dec5 dec6 dec7
.endc
