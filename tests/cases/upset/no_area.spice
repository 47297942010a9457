* ----------------------------------------------------------------------
* no_area.spice
* AND3 inverter NMOS written without its drain area.
* ----------------------------------------------------------------------
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x A n1 VSS sg13_lv_nmos ad=0.34p as=0.19p w=1u l=0.13u
X9 Y x VSS VSS sg13_lv_nmos as=0.14p w=0.4u l=0.13u
.ends
