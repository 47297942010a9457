* ----------------------------------------------------------------------
* no_inverter.cdl
* AND3 slice whose output inverter is left out, so X is the Y port.
* ----------------------------------------------------------------------

.SUBCKT dg_and3_1 A B C CLK Y VDD VSS
MA Y A n1 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MB n1 B n2 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MC n2 C n3 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MFOOT n3 CLK VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MPRE Y CLK VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MPRE_N1 n1 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MKEEP Y Y VDD VDD sg13_lv_pmos m=1 w=200.00n l=180.00n ng=1
.ENDS
