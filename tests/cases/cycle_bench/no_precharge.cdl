* ----------------------------------------------------------------------
* no_precharge.cdl
* AND3 slice with no precharge device on X.
* ----------------------------------------------------------------------

.SUBCKT dg_and3_1 A B C CLK Y VDD VSS
MA x A n1 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MB n1 B n2 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MC n2 C n3 VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MFOOT n3 CLK VSS VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MINVP Y x VDD VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=2
MINVN Y x VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
