case2_hold: dg_and3_1 with A falling early in evaluate
* ----------------------------------------------------------------------
* case2_hold.sp
* AND3 input falling soon after CLK rises.
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param tclk=1n
.param tend=3n
.param afall=100p
.param cstart=0
.param crise=300p
.param load=5f
.include dut.spice

* Supplies and clock: precharge for 1 ns, then 2 ns of evaluate
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vclk  clk   0  PWL(0 0 {tclk-25p} 0 {tclk+25p} {vdd})

* A falls after CLK, B is high, C starts at cstart VDD and rises
Va    a     0  PWL(0 {vdd} {tclk+afall-25p} {vdd} {tclk+afall+25p} 0)
Vb    b     0  {vdd}
Vc    c     0  PWL(0 {cstart*vdd} {tclk+crise-25p} {cstart*vdd} {tclk+crise+25p} {vdd})

Xdut  a b c  clk  y  vdd vss  dg_and3_1
Cload y  0  {load}

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-7
* Ends 10 ps after tend, because a FIND at the last time point fails
.tran 1p {tend+10p}

.meas tran y_peak MAX  v(y) FROM=tclk TO=tend
.meas tran y_end  FIND v(y) AT=tend
.meas tran x_min  MIN  v(xdut.x) FROM=tclk TO=tend

.end
