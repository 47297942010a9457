* ----------------------------------------------------------------------
* no_keeper.spice
* AND3 slice whose keeper gate is tied to CLK instead of Y.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos w=1u l=0.13u
X2 n1 B n2 VSS sg13_lv_nmos w=1u l=0.13u
X3 n2 C n3 VSS sg13_lv_nmos w=1u l=0.13u
X4 n3 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 x CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X6 VDD CLK x VDD sg13_lv_pmos w=0.2u l=0.18u
X7 Y x VDD VDD sg13_lv_pmos w=1.2u l=0.13u
X8 Y x VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
