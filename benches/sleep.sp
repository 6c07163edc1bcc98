Wesmar sleep bench: column current with the ladder off and weights held
* ----------------------------------------------------------------------------
* sleep.sp  Sleep current of the column after wake falls
* ----------------------------------------------------------------------------

* Weights are written while awake. Wake then falls, the clock runs eight more
* clocks and stops low, and the currents are averaged 400 ns to 600 ns later.
.include sleep_stimulus.inc
.include column_rig.inc

.tran 50p {tstop}
.meas tran sleep_na param='1e9*(abs(i_vdd) + abs(i_vpre) + abs(i_vref) + abs(i_vladder))'
