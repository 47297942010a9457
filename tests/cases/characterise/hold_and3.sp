hold_and3: A falls at a set time after CLK falls
* ----------------------------------------------------------------------
* hold_and3.sp
* One hold point of the AND3 with straight ramps.
* ----------------------------------------------------------------------

* Corner, netlist and the point under test come from point.sp
.include point.sp

* CLK high for the least high width, A falling by the hold
.param ramp='slew / 0.6'
.param rise=1.5n
.param fall='rise + width'
.param drop='fall + hold'

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vclk  clk   0  PWL(0 0 {rise - ramp / 2} 0 {rise + ramp / 2} {vdd} {fall - ramp / 2} {vdd} {fall + ramp / 2} 0)
Va    a     0  PWL(0 {vdd} {drop - ramp / 2} {vdd} {drop + ramp / 2} 0)

Xdut  a  high  high  clk  y  vdd  vss  dg_and3_1
Cload y  0  108f

.tran 5p 5n
.meas tran y_most MAX v(y) FROM=0 TO=5n
.end
