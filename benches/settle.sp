FRAME-NULL settle: output recovery through a real reset with 10 mV DC at the input
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* cm_step moves the input common mode with the DC step (the datasheet's characterisation).
.param vcm_in=0.9 cm_step=0 t_dc=0.2e-6 t_reset=0.4037e-6 t_stop=2.2e-6
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={5n/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step + 5m})
vsource_n srcn 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step - 5m})

.control
save v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on) v(phi1)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
let settle_out = v(outp) - v(outn)
let settle_ota = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata tran.txt settle_out v(outp) v(outn)
wrdata ota.txt settle_ota v(xdut.xcore.op) v(xdut.xcore.on)
wrdata phase.txt v(phi1)
.endc
