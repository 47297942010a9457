* ----------------------------------------------------------------------
* three_caps.spice
* End slice of three known capacitors, ports reversed.
* ----------------------------------------------------------------------

.subckt dg_end VSS CLK
C1  CLK  VSS  0.100f
C2  CLK  VSS  0.050f
C3  CLK  0    0.020f
.ends dg_end
