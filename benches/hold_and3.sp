hold_and3: dg_and3_1 held through 10 us of evaluate
* ----------------------------------------------------------------------
* hold_and3.sp
* Hold of both evaluate states of the AND3 slice.
* ----------------------------------------------------------------------

* Supplies and clock: precharge for 2 ns, then 10 us of evaluate
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vhigh high  0  {vdd}
Vlow  low   0  0
Vclk  clk   0  PWL(0 0 2n 0 2.05n {vdd})

* X high: each pattern with one pull-down device off
Xoff_a  low  high high  clk  y_off_a  vdd vss  dg_and3_1
Xoff_b  high low  high  clk  y_off_b  vdd vss  dg_and3_1
Xoff_c  high high low   clk  y_off_c  vdd vss  dg_and3_1

* X low: inputs held high until CLK falls
Xtrue   high high high  clk  y_true   vdd vss  dg_and3_1

Cload_a  y_off_a  0  5f
Cload_b  y_off_b  0  5f
Cload_c  y_off_c  0  5f
Cload_t  y_true   0  5f

.options method=gear
.tran 1p 12.05u 0 5n

* Least X of the ground-isolating patterns after 10 us
.meas tran x_off_a   FIND v(xoff_a.x) AT=12.05u
.meas tran x_off_b   FIND v(xoff_b.x) AT=12.05u
.meas tran x_off_c   FIND v(xoff_c.x) AT=12.05u
.meas tran x_min_vdd PARAM='min(x_off_a, min(x_off_b, x_off_c)) / vdd'

* Fall of Y in the evaluated state, once it has settled
.meas tran y_highest MAX v(y_true) FROM=3n TO=12.05u
.meas tran y_lowest  MIN v(y_true) FROM=3n TO=12.05u
.meas tran y_fall_vdd PARAM='(y_highest - y_lowest) / vdd'

.end
