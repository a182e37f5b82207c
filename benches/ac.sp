FRAME-NULL ac: gain and bandwidth in the hold state
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice
.include sampled.spice

.param vcm_in=0.9
vsource_p srcp 0 dc {vcm_in} ac 0.5
vsource_n srcn 0 dc {vcm_in} ac 0.5 180

* A second channel holds after a real sample, with no ties. Its gain at 1 MHz must
* agree with the pinned ac gain, or the ties describe another circuit.
.param f_tone=1e6 t_tone=1.6e-6 t_stop=4.6e-6
.csparam t_stop={t_stop}
xreal real_inp real_inn real_outp real_outn real_iref vdd vdd_logic sampled_channel
ireal vdd real_iref dc 10u
rreal_p real_srcp real_inp 500 noisy=0
rreal_n real_srcn real_inn 500 noisy=0
creal_p real_outp 0 1p
creal_n real_outn 0 1p
vreal_p real_srcp 0 dc {vcm_in} sin({vcm_in} 5m {f_tone} {t_tone})
vreal_n real_srcn 0 dc {vcm_in} sin({vcm_in} -5m {f_tone} {t_tone})

.control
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

ac dec 40 1e4 1e9
let gain = db((v(outp) - v(outn))/(v(srcp) - v(srcn)))
meas ac gain_db find gain at=1e6
wrdata ac.txt gain

save v(real_srcp) v(real_srcn) v(real_outp) v(real_outn)
tran 5n $&t_stop 0 5n
let tone_in = v(real_srcp) - v(real_srcn)
let tone_out = v(real_outp) - v(real_outn)
wrdata tone.txt tone_in tone_out
.endc
