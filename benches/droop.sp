FRAME-NULL droop: change of the held offset over a 100 us chirp
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* 10 mV of DC before the reset, then a 5 mV step after 100 us of hold to read the gain
.param vcm_in=0.9 t_dc=0.2e-6 t_reset=0.4037e-6 t_step=101.6e-6 t_stop=102.2e-6
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={1u/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + 5m} {t_step} {vcm_in + 5m} {t_step + 1n} {vcm_in + 7.5m})
vsource_n srcn 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in - 5m} {t_step} {vcm_in - 5m} {t_step + 1n} {vcm_in - 7.5m})

* The clock stops 30 cycles after the reset, once valid is up and the sequencer only waits.
.param clock_cycles={floor((t_reset + reset_length)/20n) + 30}

.control
save v(srcp) v(srcn) v(outp) v(outn) v(phi1)
option reltol=$&rel_tol
tran 20n $&t_stop 0 $&max_step
wrdata phase.txt v(phi1)
* The windows are read from a 20 ns grid, because the quiet hold runs in steps of up to 1 us.
linearize v(srcp) v(srcn) v(outp) v(outn)
let droop_in = v(srcp) - v(srcn)
let droop_out = v(outp) - v(outn)
wrdata tran.txt droop_in droop_out
.endc
