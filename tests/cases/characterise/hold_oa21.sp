hold_oa21: A and B fall together at a set time after CLK falls, C low
* ----------------------------------------------------------------------
* hold_oa21.sp
* One hold point of the OA21's false row with straight ramps.
* ----------------------------------------------------------------------

* Corner, netlist and the point under test come from point.sp
.include point.sp

* CLK high for the least high width, A and B falling by the hold
.param clock_ramp='clock_slew / 0.6'
.param data_ramp='data_slew / 0.6'
.param rise=1.5n
.param fall='rise + width'
.param drop='fall + hold'

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vclk  clk   0  PWL(0 0 {rise - clock_ramp / 2} 0 {rise + clock_ramp / 2} {vdd} {fall - clock_ramp / 2} {vdd} {fall + clock_ramp / 2} 0)
Vab   ab    0  PWL(0 {vdd} {drop - data_ramp / 2} {vdd} {drop + data_ramp / 2} 0)

Xdut  ab  ab  vss  clk  y  vdd  vss  dg_oa21_1
Cload y   0   1f

* X until CLK falls through its middle, where the straight ramp puts it at fall
.tran 5p 5n
.meas tran x_least MIN v(xdut.x) FROM=0 TO={fall}
.end
