FRAME-NULL offset: input-referred offset 1 us into the hold, with 10 mV DC at the input
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* 10 mV of DC before the reset, then a 5 mV step late in the hold to read the gain
* cm_step moves the input common mode with the DC step, and reset_length (chirp.spice) sets
* the reset, for characterisation away from the nominal case.
.param vcm_in=0.9 cm_step=0 t_dc=0.2e-6 t_reset=0.4037e-6 t_step=2.4e-6 t_stop=2.8e-6
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={20n/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step + 5m} {t_step} {vcm_in + cm_step + 5m} {t_step + 1n} {vcm_in + cm_step + 7.5m})
vsource_n srcn 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step - 5m} {t_step} {vcm_in + cm_step - 5m} {t_step + 1n} {vcm_in + cm_step - 7.5m})

* The clock stops 30 cycles after the reset, once valid is up and the sequencer only waits.
.param clock_cycles={floor((t_reset + reset_length)/20n) + 30}

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on) v(phi1)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
wrdata phase.txt v(phi1)
* The windows are read from a 5 ns grid, because the quiet hold runs in steps of up to 20 ns.
linearize v(srcp) v(srcn) v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on)
let offset_in = v(srcp) - v(srcn)
let offset_out = v(outp) - v(outn)
let offset_ota = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata tran.txt offset_in offset_out offset_ota
.endc
