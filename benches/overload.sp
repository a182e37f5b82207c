FRAME-NULL overload: held offset and output common mode after overloads in the chirp, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* One chirp, nulled on 10 mV of DC, then six overloads of 3 us each, 4.5 us apart: steps of
* +100, -100, +300 and -300 mV per side, a 2 MHz burst of 200 mV per side and a 20 MHz burst
* of 300 mV per side. A 2.5 mV per side step at the end gives the channel's gain.
* gain_sel rises at t_chirp, the end of the first chirp, and the second chirp repeats the first
* t_period later in the 30 dB mode, every overload of it. It is nulled on -10 mV, because C_IN
* still holds the first sample and a repeat of the first DC step would leave it nothing to null.
.param vcm_in=0.9 t_dc=0.1e-6 t_reset=0.2037e-6 t_first=1.8e-6 t_spacing=4.5e-6 t_length=3e-6
.param t_gain=28.6e-6 t_chirp=29.1e-6 t_period=29.0e-6 t_stop=58.1e-6
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.param step_1=0.1 step_2=-0.1 step_3=0.3 step_4=-0.3
.param burst_5=0.2 f_burst_5=2e6 burst_6=0.3 f_burst_6=20e6
.param t_over_1={t_first} t_over_2={t_first + t_spacing} t_over_3={t_first + 2*t_spacing}
.param t_over_4={t_first + 3*t_spacing} t_over_5={t_first + 4*t_spacing} t_over_6={t_first + 5*t_spacing}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
* reltol is 1e-5, because the 20 MHz burst leaves an integration error on the held nodes that
* only the tolerance cuts: 0.40 mV at 1e-3 and 0.10 mV at 1e-4 (ff 85 C 1.71 V).
.param step_cut=1 rel_tol=1e-5
.csparam max_step={20n/step_cut} rel_tol={rel_tol}

* The reset comes early and the clock stops four cycles after valid rises, because the hold
* needs no edges. It restarts at t_period, on the 20 ns grid, so the second reset meets the
* clock at the same phase as the first.
.param clock_cycles=66 clock_restart={t_period} clock_cycles_2=66

* 10 mV of DC before each reset (-10 mV in the second), the gain step after each chirp's last overload
vdc_p mid_p 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + 5m} {t_gain} {vcm_in + 5m} {t_gain + 1n} {vcm_in + 7.5m}
+ {t_dc + t_period} {vcm_in + 7.5m} {t_dc + t_period + 1n} {vcm_in - 5m} {t_gain + t_period} {vcm_in - 5m} {t_gain + t_period + 1n} {vcm_in - 7.5m})
vdc_n mid_n 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in - 5m} {t_gain} {vcm_in - 5m} {t_gain + 1n} {vcm_in - 7.5m}
+ {t_dc + t_period} {vcm_in - 7.5m} {t_dc + t_period + 1n} {vcm_in + 5m} {t_gain + t_period} {vcm_in + 5m} {t_gain + t_period + 1n} {vcm_in + 7.5m})

* overload steps
vstep_p step_p mid_p pwl(0 0
+ {t_over_1} 0 {t_over_1 + 1n} {step_1} {t_over_1 + t_length} {step_1} {t_over_1 + t_length + 1n} 0
+ {t_over_2} 0 {t_over_2 + 1n} {step_2} {t_over_2 + t_length} {step_2} {t_over_2 + t_length + 1n} 0
+ {t_over_3} 0 {t_over_3 + 1n} {step_3} {t_over_3 + t_length} {step_3} {t_over_3 + t_length + 1n} 0
+ {t_over_4} 0 {t_over_4 + 1n} {step_4} {t_over_4 + t_length} {step_4} {t_over_4 + t_length + 1n} 0
+ {t_over_1 + t_period} 0 {t_over_1 + t_period + 1n} {step_1} {t_over_1 + t_period + t_length} {step_1} {t_over_1 + t_period + t_length + 1n} 0
+ {t_over_2 + t_period} 0 {t_over_2 + t_period + 1n} {step_2} {t_over_2 + t_period + t_length} {step_2} {t_over_2 + t_period + t_length + 1n} 0
+ {t_over_3 + t_period} 0 {t_over_3 + t_period + 1n} {step_3} {t_over_3 + t_period + t_length} {step_3} {t_over_3 + t_period + t_length + 1n} 0
+ {t_over_4 + t_period} 0 {t_over_4 + t_period + 1n} {step_4} {t_over_4 + t_period + t_length} {step_4} {t_over_4 + t_period + t_length + 1n} 0)
vstep_n step_n mid_n pwl(0 0
+ {t_over_1} 0 {t_over_1 + 1n} {-step_1} {t_over_1 + t_length} {-step_1} {t_over_1 + t_length + 1n} 0
+ {t_over_2} 0 {t_over_2 + 1n} {-step_2} {t_over_2 + t_length} {-step_2} {t_over_2 + t_length + 1n} 0
+ {t_over_3} 0 {t_over_3 + 1n} {-step_3} {t_over_3 + t_length} {-step_3} {t_over_3 + t_length + 1n} 0
+ {t_over_4} 0 {t_over_4 + 1n} {-step_4} {t_over_4 + t_length} {-step_4} {t_over_4 + t_length + 1n} 0
+ {t_over_1 + t_period} 0 {t_over_1 + t_period + 1n} {-step_1} {t_over_1 + t_period + t_length} {-step_1} {t_over_1 + t_period + t_length + 1n} 0
+ {t_over_2 + t_period} 0 {t_over_2 + t_period + 1n} {-step_2} {t_over_2 + t_period + t_length} {-step_2} {t_over_2 + t_period + t_length + 1n} 0
+ {t_over_3 + t_period} 0 {t_over_3 + t_period + 1n} {-step_3} {t_over_3 + t_period + t_length} {-step_3} {t_over_3 + t_period + t_length + 1n} 0
+ {t_over_4 + t_period} 0 {t_over_4 + t_period + 1n} {-step_4} {t_over_4 + t_period + t_length} {-step_4} {t_over_4 + t_period + t_length + 1n} 0)

* bursts of whole cycles, each ended by an equal sine of opposite sign
vburst5_p burst5_p step_p sin(0 {burst_5} {f_burst_5} {t_over_5})
vburst5_n burst5_n step_n sin(0 {-burst_5} {f_burst_5} {t_over_5})
vburst5_end_p burst5_end_p burst5_p sin(0 {-burst_5} {f_burst_5} {t_over_5 + t_length})
vburst5_end_n burst5_end_n burst5_n sin(0 {burst_5} {f_burst_5} {t_over_5 + t_length})
vburst6_p burst6_p burst5_end_p sin(0 {burst_6} {f_burst_6} {t_over_6})
vburst6_n burst6_n burst5_end_n sin(0 {-burst_6} {f_burst_6} {t_over_6})
vburst6_end_p burst6_end_p burst6_p sin(0 {-burst_6} {f_burst_6} {t_over_6 + t_length})
vburst6_end_n burst6_end_n burst6_n sin(0 {burst_6} {f_burst_6} {t_over_6 + t_length})

* the bursts of the second chirp
vburst5_2_p burst5_2_p burst6_end_p sin(0 {burst_5} {f_burst_5} {t_over_5 + t_period})
vburst5_2_n burst5_2_n burst6_end_n sin(0 {-burst_5} {f_burst_5} {t_over_5 + t_period})
vburst5_2_end_p burst5_2_end_p burst5_2_p sin(0 {-burst_5} {f_burst_5} {t_over_5 + t_period + t_length})
vburst5_2_end_n burst5_2_end_n burst5_2_n sin(0 {burst_5} {f_burst_5} {t_over_5 + t_period + t_length})
vburst6_2_p burst6_2_p burst5_2_end_p sin(0 {burst_6} {f_burst_6} {t_over_6 + t_period})
vburst6_2_n burst6_2_n burst5_2_end_n sin(0 {-burst_6} {f_burst_6} {t_over_6 + t_period})
vburst6_2_end_p srcp burst6_2_p sin(0 {-burst_6} {f_burst_6} {t_over_6 + t_period + t_length})
vburst6_2_end_n srcn burst6_2_n sin(0 {burst_6} {f_burst_6} {t_over_6 + t_period + t_length})

.control
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(phase1_logic) v(valid_logic) v(gain_hi)
option reltol=$&rel_tol
tran 20n $&t_stop 0 $&max_step
wrdata phase.txt v(phase1_logic) v(valid_logic)
wrdata mode.txt v(gain_hi)
let overload_in = v(srcp) - v(srcn)
let overload_out = v(outp) - v(outn)
let overload_cm = (v(outp) + v(outn))/2
let overload_held = (v(xdut.dp) + v(xdut.dn))/2 + abs(v(xdut.dp) - v(xdut.dn))/2
wrdata overload.txt overload_in overload_out overload_cm overload_held
.endc
