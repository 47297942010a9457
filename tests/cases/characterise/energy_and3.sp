energy_and3: supply energy of one evaluate and precharge
* ----------------------------------------------------------------------
* energy_and3.sp
* Supply energy of one whole clock cycle of the AND3.
* ----------------------------------------------------------------------

* Corner, netlist and the point under test come from point.sp
.include point.sp

.param ramp='slew / 0.6'
.param rise=1n
.param fall=5n

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vclk  clk   0  PWL(0 0 {rise - ramp / 2} 0 {rise + ramp / 2} {vdd} {fall - ramp / 2} {vdd} {fall + ramp / 2} 0)

Xdut  high  high  high  clk  y  vdd  vss  dg_and3_1
Cload y  0  {load}

.tran 5p 10n

* Charge from VDD over the cycle, and Y at both ends
.meas tran charge INTEG i(vdd) FROM={rise - ramp} TO=10n
.meas tran y_high FIND v(y) AT={fall - ramp}
.meas tran y_low  FIND v(y) AT=10n
.end
