* ----------------------------------------------------------------------
* short_line.cdl
* AND3 slice with a device line cut short.
* ----------------------------------------------------------------------

.SUBCKT dg_and3_1 A B C CLK Y VDD VSS
MA x A n1
MPRE x CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
