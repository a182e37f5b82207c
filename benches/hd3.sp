FRAME-NULL hd3: third harmonic of a 2 MHz tone at 0.8 Vppd output, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* 24 mV per side at the source gives about 0.8 Vppd at the output, and 6.1 mV in the 30 dB mode.
* The first tone runs whole cycles up to t_chirp, where an equal tone of opposite sign ends it
* and gain_sel rises. The second chirp repeats the first t_period later, in the 30 dB mode.
.param vcm_in=0.9 t_reset=0.4037e-6 f_tone=2e6 t_tone=1.6e-6 t_chirp=4.6e-6 t_period=4.4e-6 t_stop=9.0e-6
.param tone_peak=23.8e-3 tone_peak_2=6.1e-3
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={1n/step_cut} rel_tol={rel_tol}

vsource_p tone_p 0 sin({vcm_in} {tone_peak} {f_tone} {t_tone})
vsource_n tone_n 0 sin({vcm_in} {-tone_peak} {f_tone} {t_tone})
vtone_end_p tone_end_p tone_p sin(0 {-tone_peak} {f_tone} {t_chirp})
vtone_end_n tone_end_n tone_n sin(0 {tone_peak} {f_tone} {t_chirp})
vtone_2_p srcp tone_end_p sin(0 {tone_peak_2} {f_tone} {t_tone + t_period})
vtone_2_n srcn tone_end_n sin(0 {-tone_peak_2} {f_tone} {t_tone + t_period})

.control
save v(outp) v(outn) v(gain_hi)
* Steps of at most 1 ns, because a third harmonic near -70 dBc reads about 1 dB high with 2 ns.
option reltol=$&rel_tol
tran 2n $&t_stop 0 $&max_step
let hd3_out = v(outp) - v(outn)
* Fifteen digits, because the last two time points can lie within a femtosecond of t_stop.
set numdgt=15
wrdata tran.txt hd3_out
wrdata mode.txt v(gain_hi)
.endc
