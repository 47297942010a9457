* ----------------------------------------------------------------------
* rails.spice
* Two VSS rails joined only through the substrate.
* ----------------------------------------------------------------------

.subckt pair A Y VDD VSS
* bottom rail, which holds the port
R1 VSS VSS__label0xt1 2.5
R2 VSS VSS__label0xn2 0.4
R3 VSS__label0xn2 VSS__label0xt3 12
* top rail: xn7 has three wire resistors, xt8 and xt9 one each
R4 VSS__label0xn7 VSS__label0xt8 3.1
R5 VSS__label0xn7 VSS__label0xt9 1.2k
R6 VSS__label0xn7 VSS__label0xt10 0.7
* substrate between the rails
R7 VSS__label0xt3 VSS__label0xt9 712.4k
R8 VDD VDD__label1xt0 0.09
C1 Y VSS 1.2f
+ 
M1 Y A VSS__label0xt1 VSS__label0xt1 sg13_lv_nmos w=0.4u l=0.13u
.ends pair
