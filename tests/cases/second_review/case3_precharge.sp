case3_precharge: dg_and3_1 after a short CLK low phase
* ----------------------------------------------------------------------
* case3_precharge.sp
* AND3 precharge through a short CLK low phase.
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param trise=1n
.param tfall=2n
.param width=200p
.param tend='tfall+width+1n'
.include dut.spice

* Supplies
Vdd   vdd   0  {vdd}
Vss   vss   0  0

* Clock: a true evaluate, a low phase of width, a false evaluate. At a width
* of 50 ps the ramps meet and ngspice warns of a repeated PWL time point,
* which leaves the waveform as intended.
Vclk  clk   0  PWL(0 0 {trise-25p} 0 {trise+25p} {vdd} {tfall-25p} {vdd} {tfall+25p} 0
+                {tfall+width-25p} 0 {tfall+width+25p} {vdd})

* A stays high, B and C fall with CLK
Vhigh high  0  {vdd}
Vlast last  0  PWL(0 {vdd} {tfall-25p} {vdd} {tfall+25p} 0)

Xdut  high last last  clk  y  vdd vss  dg_and3_1
Cload y  0  5f

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-7
* Ends 10 ps after tend, because a FIND at the last time point fails
.tran 1p {tend+10p}

* First evaluate
.meas tran y_true FIND v(y) AT=tfall

* End of the low phase
.meas tran x_rise FIND v(xdut.x) AT='tfall+width'
.meas tran y_rise FIND v(y)      AT='tfall+width'

* Second evaluate
.meas tran x_min  MIN  v(xdut.x) FROM='tfall+width' TO=tend
.meas tran y_min  MIN  v(y)      FROM='tfall+width' TO=tend

.end
