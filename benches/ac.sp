FRAME-NULL ac: gain and bandwidth in the hold state
.include ../spice/channel.spice
.include fixture.spice
.include hold.spice

.param vcm_in=0.9 f_tone=1e6 t_tone=0 t_stop=3e-6
.csparam t_stop={t_stop}
vsource_p srcp 0 dc {vcm_in} ac 0.5 sin({vcm_in} 5m {f_tone} {t_tone})
vsource_n srcn 0 dc {vcm_in} ac 0.5 180 sin({vcm_in} -5m {f_tone} {t_tone})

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

* hold-state transient at the same frequency, for the comparison with the ac gain
tran 2n $&t_stop
let tone_in = v(srcp) - v(srcn)
let tone_out = v(outp) - v(outn)
wrdata tone.txt tone_in tone_out
.endc
