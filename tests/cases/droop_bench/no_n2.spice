* ----------------------------------------------------------------------
* no_n2.spice
* AND3 chain in which B and C share no net n2.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos w=0.15u l=0.13u
X2 n1 B m2 VSS sg13_lv_nmos w=0.15u l=0.13u
X3 m3 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u
X4 n3 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Cw1 x VSS 6f
.ends
