* ----------------------------------------------------------------------
* extra_port.spice
* End slice with a port that the bench does not drive.
* ----------------------------------------------------------------------

.subckt dg_end CLK VSS VDD
C1  CLK  VSS  0.100f
.ends dg_end
