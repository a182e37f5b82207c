FRAME-NULL offset: input-referred offset 1 us into the hold, with 10 mV DC at the input, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* 10 mV of DC before the reset, then a 5 mV step late in the hold to read the gain
* cm_step moves the input common mode with the DC step, and reset_length (chirp.spice) sets
* the reset, for characterisation away from the nominal case. gain_sel rises at t_chirp, the end
* of the first chirp, and the second chirp repeats the first t_period later in the 30 dB mode,
* on the same mismatch draw. Its DC goes to -10 mV and its common mode back to vcm_in, because
* C_IN still holds the first sample and a repeat of the first step would leave the second
* sample nothing to null.
.param vcm_in=0.9 cm_step=0 t_dc=0.2e-6 t_reset=0.4037e-6 t_step=2.4e-6 t_chirp=2.8e-6 t_period=2.6e-6 t_stop=5.4e-6
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={20n/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step + 5m} {t_step} {vcm_in + cm_step + 5m} {t_step + 1n} {vcm_in + cm_step + 7.5m}
+ {t_dc + t_period} {vcm_in + cm_step + 7.5m} {t_dc + t_period + 1n} {vcm_in - 5m} {t_step + t_period} {vcm_in - 5m} {t_step + t_period + 1n} {vcm_in - 7.5m})
vsource_n srcn 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + cm_step - 5m} {t_step} {vcm_in + cm_step - 5m} {t_step + 1n} {vcm_in + cm_step - 7.5m}
+ {t_dc + t_period} {vcm_in + cm_step - 7.5m} {t_dc + t_period + 1n} {vcm_in + 5m} {t_step + t_period} {vcm_in + 5m} {t_step + t_period + 1n} {vcm_in + 7.5m})

* The clock stops 30 cycles after each reset, once valid is up and the sequencer only waits,
* and restarts 0.1 us before the second reset, on the 20 ns grid.
.param clock_cycles={floor((t_reset + reset_length)/20n) + 30}
.param clock_restart={floor((t_reset_2 - 0.1u)/20n)*20n}
.param clock_cycles_2={floor((t_reset_2 + reset_length - clock_restart)/20n) + 30}

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on) v(phi1) v(gain_hi)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
wrdata phase.txt v(phi1)
wrdata mode.txt v(gain_hi)
* The windows are read from a 5 ns grid, because the quiet hold runs in steps of up to 20 ns.
linearize v(srcp) v(srcn) v(outp) v(outn) v(xdut.xcore.op) v(xdut.xcore.on)
let offset_in = v(srcp) - v(srcn)
let offset_out = v(outp) - v(outn)
let offset_ota = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata tran.txt offset_in offset_out offset_ota
.endc
