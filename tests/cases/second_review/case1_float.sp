case1_float: dg_and3_1 through 10 us of evaluate with its inputs falling
* ----------------------------------------------------------------------
* case1_float.sp
* Evaluated AND3 with inputs falling after CLK.
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param tclk=2n
.param tfall=200p
.param tend='tclk+10u'
.include dut.spice

* Supplies and clock: precharge for 2 ns, then 10 us of evaluate
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vclk  clk   0  PWL(0 0 {tclk-25p} 0 {tclk+25p} {vdd})
Vlate late  0  PWL(0 {vdd} {tclk+tfall-25p} {vdd} {tclk+tfall+25p} 0)

* Inputs fall 200 ps after CLK
Xfall  late late late  clk  y_fall  vdd vss  dg_and3_1

* Inputs held high through the evaluate
Xheld  high high high  clk  y_held  vdd vss  dg_and3_1

Cload_f  y_fall  0  5f
Cload_h  y_held  0  5f

* The guard follows Y and drops to 0 after the last sample, so that the
* VDD/2 crossing always exists. A crossing after tend means Y stayed high.
Vstop  stop   0  PWL(0 {vdd} {tend+1n} {vdd} {tend+2n} 0)
Bguard guard  0  V = min(v(y_fall), v(stop))

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-7
.tran 1p {tend+3n} 0 5n

* X and Y after 1, 5 and 10 us
.meas tran x_1u  FIND v(xfall.x) AT='tclk+1u'
.meas tran x_5u  FIND v(xfall.x) AT='tclk+5u'
.meas tran x_10u FIND v(xfall.x) AT='tclk+10u'
.meas tran y_1u  FIND v(y_fall)  AT='tclk+1u'
.meas tran y_5u  FIND v(y_fall)  AT='tclk+5u'
.meas tran y_10u FIND v(y_fall)  AT='tclk+10u'

* Y below VDD/2, from CLK rising
.meas tran y_cross  WHEN v(guard)='vdd/2' FALL=1
.meas tran y_below  PARAM='y_cross < tend ? 1 : 0'
.meas tran y_low_at PARAM='y_cross - tclk'

* Highest X of both copies once evaluated
.meas tran x_fall_max MAX v(xfall.x) FROM='tclk+1n' TO=tend
.meas tran x_held_max MAX v(xheld.x) FROM='tclk+1n' TO=tend
.meas tran y_held_min MIN v(y_held)  FROM='tclk+1n' TO=tend

.end
