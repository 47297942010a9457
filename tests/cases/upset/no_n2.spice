* ----------------------------------------------------------------------
* no_n2.spice
* AND3 in which B and C share no net n2.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos ad=0.34p as=0.19p w=1u l=0.13u
X2 n1 B m2 VSS sg13_lv_nmos ad=0.19p as=0.19p w=1u l=0.13u
X3 m3 C n3 VSS sg13_lv_nmos ad=0.19p as=0.19p w=1u l=0.13u
X4 n3 CLK VSS VSS sg13_lv_nmos ad=0.19p as=0.34p w=1u l=0.13u
X5 x CLK VDD VDD sg13_lv_pmos ad=0.17p as=0.17p w=0.5u l=0.13u
X6 VDD CLK n1 VDD sg13_lv_pmos ad=0.1p as=0.1p w=0.3u l=0.13u
X7 VDD Y x VDD sg13_lv_pmos ad=0.1p as=0.1p w=0.2u l=0.18u
X8 Y x VDD VDD sg13_lv_pmos ad=0.2p as=0.2p w=1.2u l=0.13u
X9 Y x VSS VSS sg13_lv_nmos ad=0.14p as=0.14p w=0.4u l=0.13u
.ends
