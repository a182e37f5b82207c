FRAME-NULL datasheet ac: gain and phase against frequency in the hold state, both modes
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice

.param vcm_in=0.9
.csparam vdd_level={vdd}
vsource_p srcp 0 dc {vcm_in} ac 0.5
vsource_n srcn 0 dc {vcm_in} ac 0.5 180

.control
* 18 dB mode
op
let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

ac dec 40 1e4 1e9
let response = (v(outp) - v(outn))/(v(srcp) - v(srcn))
let gain = db(response)
let phase = 180/pi*cph(response)
meas ac gain_db find gain at=1e6
wrdata ac.txt gain phase

* 30 dB mode
alter vgain dc = $&vdd_level
op
let float_gp_30_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_30_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_30_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_30_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_30_mv float_gn_30_mv float_dp_30_mv float_dn_30_mv
if abs(float_gp_30_mv) > 5 or abs(float_gn_30_mv) > 5 or abs(float_dp_30_mv) > 5 or abs(float_dn_30_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

ac dec 40 1e4 1e9
let response = (v(outp) - v(outn))/(v(srcp) - v(srcn))
let gain = db(response)
let phase = 180/pi*cph(response)
meas ac gain_30_db find gain at=1e6
wrdata ac_30.txt gain phase
.endc
