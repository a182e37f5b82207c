FRAME-NULL datasheet noise: input-referred noise density in the hold state (estimate from .noise)
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice

* The source resistors are noiseless, so the density leaves out their own noise.
.param vcm_in=0.9
vsource_cm srcn 0 dc {vcm_in}
vsource_d srcp srcn dc 0 ac 1

.control
op
let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

noise v(outp, outn) vsource_d dec 10 1e3 1e8
setplot noise1
let density_nv = 1e9*inoise_spectrum
wrdata noise.txt density_nv
.endc
