* ----------------------------------------------------------------------
* garbled_device.spice
* AND3 chain with a device line cut short.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos w=0.15u l=0.13u
X2 n1 B
X3 n2 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
