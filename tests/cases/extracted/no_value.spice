* ----------------------------------------------------------------------
* no_value.spice
* A resistor line that lost its value.
* ----------------------------------------------------------------------

.subckt pair A Y VDD VSS
R1 VSS VSS__label0xt1
.ends pair
