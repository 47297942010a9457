* ----------------------------------------------------------------------
* precharge_on_input.cdl
* AND3 slice whose precharge device drives input A.
* ----------------------------------------------------------------------

.SUBCKT dg_and3_1 A B C CLK Y VDD VSS
MA A B n1 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MPRE A CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
.ENDS
