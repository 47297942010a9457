case4_setup: NOR4 and OA21 schematics with inputs falling around CLK
* ----------------------------------------------------------------------
* case4_setup.sp
* Setup of falling inputs, alone and grouped.
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param tclk=1n
.param tend=3n
.param tfall=0
.param group=0
.include nor4_sch.spice
.include dut.spice

* Supplies and clock: precharge for 1 ns, then 2 ns of evaluate
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vclk  clk   0  PWL(0 0 {tclk-25p} 0 {tclk+25p} {vdd})

* One input falls tfall after CLK rising. With group at 1, B to D of the
* NOR4 fall with it and B of the OA21 is held high.
Vhigh high  0  {vdd}
Vfall fall  0  PWL(0 {vdd} {tclk+tfall-25p} {vdd} {tclk+tfall+25p} 0)
Vpart part  0  PWL(0 {group*vdd} {tclk+tfall-25p} {group*vdd} {tclk+tfall+25p} 0)
Vkept kept  0  {group*vdd}

* NOR4: A falls, B to D low or falling with A
Xnor  fall part part part  clk  y_nor  vdd vss  nor4_sch

* OA21: C falls with A high, B low or high
Xoa   high kept fall       clk  y_oa   vdd vss  dg_oa21_1

Cload_n y_nor 0 5f
Cload_o y_oa  0 5f

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-7
* Ends 10 ps after tend, because a FIND at the last time point fails
.tran 1p {tend+10p}

.meas tran nor_y_peak MAX  v(y_nor)   FROM=tclk TO=tend
.meas tran nor_x_min  MIN  v(xnor.x)  FROM=tclk TO=tend
.meas tran nor_y_end  FIND v(y_nor)   AT=tend
.meas tran oa_y_peak  MAX  v(y_oa)    FROM=tclk TO=tend
.meas tran oa_x_min   MIN  v(xoa.x)   FROM=tclk TO=tend
.meas tran oa_y_end   FIND v(y_oa)    AT=tend

.end
