Wesmar energy bench: every MAC value at 25 MS/s, every source counted
* ----------------------------------------------------------------------------
* energy.sp  Energy per conversion of the column with the RTL sequencer
* ----------------------------------------------------------------------------

.include energy_stimulus.inc
.include column_rig.inc

* 100 MHz bench clock with 100 ps edges, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)

* KLU, reltol 1e-3 and a 0.1 ns step limit, with xtrtol at 14, as in the
* column deck (Sign-off configuration, spice options). The control block only
* sets xtrtol; ngspice then runs the .tran line in batch mode.
.option klu reltol=1e-3
.control
set xtrtol=14
.endc

.tran 0.5n {tstop} 0 0.1n
