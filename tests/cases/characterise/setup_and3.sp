setup_and3: A falls at a set time before CLK rises
* ----------------------------------------------------------------------
* setup_and3.sp
* One setup point of the AND3 with straight ramps.
* ----------------------------------------------------------------------

* Corner, netlist and the point under test come from point.sp
.include point.sp

* Straight ramps with the given 20 % to 80 % time
.param ramp='slew / 0.6'
.param clock=2n
.param fall='clock - setup'

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vclk  clk   0  PWL(0 0 {clock - ramp / 2} 0 {clock + ramp / 2} {vdd})
Va    a     0  PWL(0 {vdd} {fall - ramp / 2} {vdd} {fall + ramp / 2} 0)

Xdut  a  high  high  clk  y  vdd  vss  dg_and3_1
Cload y  0  1f

.tran 5p 4n
.meas tran y_most MAX v(y) FROM=0 TO=4n
.meas tran x_least MIN v(xdut.x) FROM=0 TO=4n
.end
