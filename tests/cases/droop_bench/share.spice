* ----------------------------------------------------------------------
* share.spice
* AND3 chain with large wiring capacitors, for the formula test.
* ----------------------------------------------------------------------
*
* Wiring: x 600 + 300 (to Y) + 100 (to A) = 1000 fF, n1 100 fF,
* n2 400 + 100 (to A) = 500 fF; the 50 fF between two pieces of x is
* inside one net and counts nowhere. The devices are the narrowest the
* kit allows, so that their own capacitance stays below 0.2 % of each node.
.subckt dg_and3_1 A B C CLK Y VDD VSS
X1 x__p1 A__p1 n1 VSS sg13_lv_nmos w=0.15u l=0.13u
X2 n1 B n2__p1 VSS sg13_lv_nmos w=0.15u l=0.13u
X3 n2 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u
X4 n3 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Rw1 x x__p1 1
Rw2 A A__p1 1
Rw3 n2 n2__p1 1
Cw1 x VSS 600f
Cw2 x__p1 Y 300f
Cw3 n1 VSS 100f
Cw4 n2 VSS 400f
Cw5 n2__p1 A 100f
Cw6 x A__p1 100f
Cw7 x x__p1 50f
.ends
