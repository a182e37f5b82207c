FRAME-NULL channel: a 10 mV DC step nulled in one reset, then a 2 MHz beat tone, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* The tone is off through the reset, because the sample would store it as offset.
* The first chirp ends at t_chirp, where the tone has run whole cycles and an equal tone of
* opposite sign ends it, and gain_sel rises. The second chirp repeats the first t_period later
* in the 30 dB mode, with a quarter of the tone. Its DC step goes from 10 to -10 mV, because
* C_IN still holds the first sample and a repeat of the first step would leave the second
* sample nothing to null.
.param vcm_in=0.9 t_dc=0.2e-6 t_reset=0.4037e-6 f_tone=2e6 t_tone=2.2e-6 t_chirp=4.7e-6 t_period=4.5e-6 t_stop=9.2e-6
.param tone_peak=10m tone_peak_2=2.5m
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={5n/step_cut} rel_tol={rel_tol}

vsource_p source_mid_p 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + 5m} {t_dc + t_period} {vcm_in + 5m} {t_dc + t_period + 1n} {vcm_in - 5m})
vsource_n source_mid_n 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in - 5m} {t_dc + t_period} {vcm_in - 5m} {t_dc + t_period + 1n} {vcm_in + 5m})

* tones
vtone_p tone_p source_mid_p sin(0 {tone_peak} {f_tone} {t_tone})
vtone_n tone_n source_mid_n sin(0 {-tone_peak} {f_tone} {t_tone})
vtone_end_p tone_end_p tone_p sin(0 {-tone_peak} {f_tone} {t_chirp})
vtone_end_n tone_end_n tone_n sin(0 {tone_peak} {f_tone} {t_chirp})
vtone_2_p srcp tone_end_p sin(0 {tone_peak_2} {f_tone} {t_tone + t_period})
vtone_2_n srcn tone_end_n sin(0 {-tone_peak_2} {f_tone} {t_tone + t_period})

.control
save v(srcp) v(srcn) v(outp) v(outn) v(phi1) v(gain_hi)
option reltol=$&rel_tol
* At a quarter of the step two time points can print alike in ten digits.
set numdgt=15
tran 5n $&t_stop 0 $&max_step
let channel_in = v(srcp) - v(srcn)
let channel_out = v(outp) - v(outn)
wrdata tran.txt channel_in channel_out
wrdata phase.txt v(phi1)
wrdata mode.txt v(gain_hi)
.endc
