waveform_buf4: output edge of the kit's sg13g2_buf_4
* ----------------------------------------------------------------------
* waveform_buf4.sp
* Output edge shape of the kit's sg13g2_buf_4.
* ----------------------------------------------------------------------

* Found through the kit's .spiceinit source path
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

* Supplies and a 100 ps ramp through a sg13g2_buf_1
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vin   in   0  PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Xdrv  mid  in   vdd vss  sg13g2_buf_1
Xbuf  out  mid  vdd vss  sg13g2_buf_4

* Load of 64.8 fF, a middle point of the kit's own load index
Cload out  0  64.8f

.tran 0.5p 7n

* Rising edge: time at each share of the swing
.meas tran r005 WHEN v(out)='0.005*vdd' RISE=1
.meas tran r020 WHEN v(out)='0.02*vdd'  RISE=1
.meas tran r050 WHEN v(out)='0.05*vdd'  RISE=1
.meas tran r100 WHEN v(out)='0.10*vdd'  RISE=1
.meas tran r200 WHEN v(out)='0.20*vdd'  RISE=1
.meas tran r300 WHEN v(out)='0.30*vdd'  RISE=1
.meas tran r400 WHEN v(out)='0.40*vdd'  RISE=1
.meas tran r500 WHEN v(out)='0.50*vdd'  RISE=1
.meas tran r600 WHEN v(out)='0.60*vdd'  RISE=1
.meas tran r700 WHEN v(out)='0.70*vdd'  RISE=1
.meas tran r800 WHEN v(out)='0.80*vdd'  RISE=1
.meas tran r900 WHEN v(out)='0.90*vdd'  RISE=1
.meas tran r950 WHEN v(out)='0.95*vdd'  RISE=1
.meas tran r980 WHEN v(out)='0.98*vdd'  RISE=1
.meas tran r995 WHEN v(out)='0.995*vdd' RISE=1

* Falling edge, by the share of the swing already covered
.meas tran f005 WHEN v(out)='0.995*vdd' FALL=1
.meas tran f020 WHEN v(out)='0.98*vdd'  FALL=1
.meas tran f050 WHEN v(out)='0.95*vdd'  FALL=1
.meas tran f100 WHEN v(out)='0.90*vdd'  FALL=1
.meas tran f200 WHEN v(out)='0.80*vdd'  FALL=1
.meas tran f300 WHEN v(out)='0.70*vdd'  FALL=1
.meas tran f400 WHEN v(out)='0.60*vdd'  FALL=1
.meas tran f500 WHEN v(out)='0.50*vdd'  FALL=1
.meas tran f600 WHEN v(out)='0.40*vdd'  FALL=1
.meas tran f700 WHEN v(out)='0.30*vdd'  FALL=1
.meas tran f800 WHEN v(out)='0.20*vdd'  FALL=1
.meas tran f900 WHEN v(out)='0.10*vdd'  FALL=1
.meas tran f950 WHEN v(out)='0.05*vdd'  FALL=1
.meas tran f980 WHEN v(out)='0.02*vdd'  FALL=1
.meas tran f995 WHEN v(out)='0.005*vdd' FALL=1

.end
