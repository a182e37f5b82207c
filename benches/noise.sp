FRAME-NULL noise: input-referred noise at 1 MHz in the hold state, both modes (estimate from .noise)
* The default sparse solver stays here, because KLU breaks .noise.
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice

* The source resistors are noiseless, so the figure leaves out their own noise.
.param vcm_in=0.9
.csparam vdd_level={vdd}
vsource_cm srcn 0 dc {vcm_in}
vsource_d srcp srcn dc 0 ac 1

.control
* 18 dB mode
op
let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print v(xdut.vgb) v(xdut.gp) v(xdut.gn) v(xdut.vref) v(xdut.dp) v(xdut.dn)
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

noise v(outp, outn) vsource_d dec 1 1e6 1e6 1
setplot noise1
let noise_nv = 1e9*inoise_spectrum
let gain_noise_db = db(onoise_spectrum/inoise_spectrum)
print noise_nv gain_noise_db
set filetype=ascii
write noise.raw
print noise_nv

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

noise v(outp, outn) vsource_d dec 1 1e6 1e6 1
setplot noise2
let noise_30_nv = 1e9*inoise_spectrum
let gain_noise_30_db = db(onoise_spectrum/inoise_spectrum)
print noise_30_nv gain_noise_30_db
write noise_30.raw
print noise_30_nv
.endc
