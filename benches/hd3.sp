FRAME-NULL hd3: third harmonic of a 2 MHz tone at 0.8 Vppd output
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* 24 mV per side at the source gives about 0.8 Vppd at the output.
.param vcm_in=0.9 t_reset=0.4037e-6 f_tone=2e6 t_tone=1.6e-6 t_stop=4.6e-6 tone_peak=23.8e-3
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={1n/step_cut} rel_tol={rel_tol}

vsource_p srcp 0 sin({vcm_in} {tone_peak} {f_tone} {t_tone})
vsource_n srcn 0 sin({vcm_in} {-tone_peak} {f_tone} {t_tone})

.control
save v(outp) v(outn)
* Steps of at most 1 ns, because a third harmonic near -70 dBc reads about 1 dB high with 2 ns.
option reltol=$&rel_tol
tran 2n $&t_stop 0 $&max_step
let hd3_out = v(outp) - v(outn)
* Fifteen digits, because the last two time points can lie within a femtosecond of t_stop.
set numdgt=15
wrdata tran.txt hd3_out
.endc
