width_and3: CLK pulses high, then low, with every input high
* ----------------------------------------------------------------------
* width_and3.sp
* One point of each CLK pulse width of the AND3.
* ----------------------------------------------------------------------

* Corner, netlist and the point under test come from point.sp
.include point.sp

* A high pulse of width high, then 3 ns later a low pulse of width low
.param ramp='slew / 0.6'
.param rise=1n
.param fall='rise + high'
.param again='fall + 3n'
.param close='again + 3n'
.param open='close + low'

Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vclk  clk   0  PWL(0 0 {rise - ramp / 2} 0 {rise + ramp / 2} {vdd} {fall - ramp / 2} {vdd} {fall + ramp / 2} 0
+                  {again - ramp / 2} 0 {again + ramp / 2} {vdd} {close - ramp / 2} {vdd} {close + ramp / 2} 0
+                  {open - ramp / 2} 0 {open + ramp / 2} {vdd})

Xdut  high  high  high  clk  y  vdd  vss  dg_and3_1
Cload y  0  {load}

.tran 5p {open + 0.5n}

* High pulse: Y must reach 0.95 VDD before the second evaluate
.meas tran y_first MAX v(y) FROM=0 TO={again - ramp}

* Low pulse: X and n1 where CLK rises through 20 % of its swing again
.meas tran x_open  FIND v(xdut.x)  AT={open - 0.3 * ramp}
.meas tran n1_open FIND v(xdut.n1) AT={open - 0.3 * ramp}
.end
