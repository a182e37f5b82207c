FRAME-NULL channel: a 10 mV DC step nulled in one reset, then a 2 MHz beat tone
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* The tone is off through the reset, because the sample would store it as offset.
.param vcm_in=0.9 t_dc=0.2e-6 t_reset=0.4037e-6 f_tone=2e6 t_tone=2.2e-6 t_stop=4.7e-6
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={5n/step_cut} rel_tol={rel_tol}

vsource_p source_mid_p 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + 5m})
vsource_n source_mid_n 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in - 5m})
vtone_p srcp source_mid_p sin(0 10m {f_tone} {t_tone})
vtone_n srcn source_mid_n sin(0 -10m {f_tone} {t_tone})

.control
save v(srcp) v(srcn) v(outp) v(outn) v(phi1)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
let channel_in = v(srcp) - v(srcn)
let channel_out = v(outp) - v(outn)
wrdata tran.txt channel_in channel_out
wrdata phase.txt v(phi1)
.endc
