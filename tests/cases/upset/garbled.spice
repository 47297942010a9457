* ----------------------------------------------------------------------
* garbled.spice
* AND3 with a device line cut short.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos ad=0.34p as=0.19p w=1u l=0.13u
X2 n1 B
.ends
