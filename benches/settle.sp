FRAME-NULL settle: output recovery through a real reset with 10 mV DC at the input, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* cm_step moves the input common mode with the DC step (the datasheet's characterisation).
* gain_sel rises at t_chirp, the end of the first chirp, and the second chirp repeats the first
* t_period later in the 30 dB mode. Its DC step goes to -10 mV and takes the common mode back
* to vcm_in, because C_IN still holds the first sample and a repeat of the first step would
* leave the second sample nothing to null.
.param vcm_in=0.9 cm_step=0 t_dc=0.2e-6 t_reset=0.4037e-6 t_chirp=2.2e-6 t_period=2.0e-6 t_stop=4.2e-6
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={5n/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step + 5m}
+ {t_dc + t_period} {vcm_in + cm_step + 5m} {t_dc + t_period + 1n} {vcm_in - 5m})
vsource_n srcn 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step - 5m}
+ {t_dc + t_period} {vcm_in + cm_step - 5m} {t_dc + t_period + 1n} {vcm_in + 5m})

.control
save v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on) v(phi1) v(gain_hi)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
let settle_out = v(outp) - v(outn)
let settle_ota = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata tran.txt settle_out v(outp) v(outn)
wrdata ota.txt settle_ota v(xdut.xcore.op) v(xdut.xcore.on)
wrdata phase.txt v(phi1)
wrdata mode.txt v(gain_hi)
.endc
