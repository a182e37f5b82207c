FRAME-NULL ac: gain and bandwidth in the hold state, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice
.include sampled.spice

.param vcm_in=0.9
.csparam vdd_level={vdd}
vsource_p srcp 0 dc {vcm_in} ac 0.5
vsource_n srcn 0 dc {vcm_in} ac 0.5 180

* Two more channels hold after a real sample, with no ties, one in each mode. Each gain at
* 1 MHz must agree with the pinned ac gain of its mode, or the ties describe another circuit.
* The 30 dB channel gets a quarter of the tone, so both outputs swing alike.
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

xreal_30 real_30_inp real_30_inn real_30_outp real_30_outn real_30_iref vdd vdd_logic sampled_channel gain_level={vdd}
ireal_30 vdd real_30_iref dc 10u
rreal_30_p real_30_srcp real_30_inp 500 noisy=0
rreal_30_n real_30_srcn real_30_inn 500 noisy=0
creal_30_p real_30_outp 0 1p
creal_30_n real_30_outn 0 1p
vreal_30_p real_30_srcp 0 dc {vcm_in} sin({vcm_in} 1.25m {f_tone} {t_tone})
vreal_30_n real_30_srcn 0 dc {vcm_in} sin({vcm_in} -1.25m {f_tone} {t_tone})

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

ac dec 40 1e4 1e9
let gain = db((v(outp) - v(outn))/(v(srcp) - v(srcn)))
meas ac gain_db find gain at=1e6
wrdata ac.txt gain

* 30 dB mode
alter vgain dc = $&vdd_level
op
let float_gp_30_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_30_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_30_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_30_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print v(xdut.vgb) v(xdut.gp) v(xdut.gn) v(xdut.vref) v(xdut.dp) v(xdut.dn)
print float_gp_30_mv float_gn_30_mv float_dp_30_mv float_dn_30_mv
if abs(float_gp_30_mv) > 5 or abs(float_gn_30_mv) > 5 or abs(float_dp_30_mv) > 5 or abs(float_dn_30_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

ac dec 40 1e4 1e9
let gain = db((v(outp) - v(outn))/(v(srcp) - v(srcn)))
meas ac gain_30_db find gain at=1e6
wrdata ac_30.txt gain
alter vgain dc = 0

save v(real_srcp) v(real_srcn) v(real_outp) v(real_outn) v(real_30_srcp) v(real_30_srcn) v(real_30_outp) v(real_30_outn)
tran 5n $&t_stop 0 5n
let tone_in = v(real_srcp) - v(real_srcn)
let tone_out = v(real_outp) - v(real_outn)
let tone_30_in = v(real_30_srcp) - v(real_30_srcn)
let tone_30_out = v(real_30_outp) - v(real_30_outn)
wrdata tone.txt tone_in tone_out tone_30_in tone_30_out
.endc
