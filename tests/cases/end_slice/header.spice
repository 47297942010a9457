* ----------------------------------------------------------------------
* header.spice
* Corner header with no models, for the spine test.
* ----------------------------------------------------------------------

.temp  25
.param vdd=1.2
