* ----------------------------------------------------------------------
* nor4_sch.spice
* Schematic NOR4 for case 4, as no cell exists.
* ----------------------------------------------------------------------

* Plan's starting sizes: four parallel inputs over a footed stack
.subckt nor4_sch A B C D CLK Y VDD VSS
XA     x    A    n1   VSS  sg13_lv_nmos  w=1.00u l=0.13u ng=1
XB     x    B    n1   VSS  sg13_lv_nmos  w=1.00u l=0.13u ng=1
XC     x    C    n1   VSS  sg13_lv_nmos  w=1.00u l=0.13u ng=1
XD     x    D    n1   VSS  sg13_lv_nmos  w=1.00u l=0.13u ng=1
XFOOT  n1   CLK  VSS  VSS  sg13_lv_nmos  w=1.00u l=0.13u ng=1
XPRE   x    CLK  VDD  VDD  sg13_lv_pmos  w=0.50u l=0.13u ng=1
XKEEP  x    Y    VDD  VDD  sg13_lv_pmos  w=0.20u l=0.18u ng=1
XINVP  Y    x    VDD  VDD  sg13_lv_pmos  w=1.20u l=0.13u ng=2
XINVN  Y    x    VSS  VSS  sg13_lv_nmos  w=0.40u l=0.13u ng=1
.ends
