* ----------------------------------------------------------------------
* garbled_capacitor.spice
* AND3 chain with a capacitor of no value.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos w=0.15u l=0.13u
Cw1 x VSS sixf
.ends
