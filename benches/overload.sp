FRAME-NULL overload: held offset and output common mode after overloads in the chirp
.include ../spice/channel.spice
.include sequencer.spice
.include chirp.spice

* Five channels on one sequencer, each nulled on 10 mV of DC, then overloaded for 3 us in
* the hold: steps of +100, -100, +300 and -300 mV per side, and a 2 MHz burst of 200 mV per
* side. A 2.5 mV per side step at the end gives each channel's gain.
.param vcm_in=0.9 t_dc=0.1e-6 t_reset=0.2037e-6 t_over=1.8e-6 t_length=3e-6 f_burst=2e6
.param t_gain=6.1e-6 t_stop=6.6e-6
.param step_1=0.1 step_2=-0.1 step_3=0.3 step_4=-0.3 burst_5=0.2
.csparam t_stop={t_stop}

* The reset comes early and the clock stops four cycles after valid rises, because the hold
* needs no edges and each edge costs the five channels a dozen time steps.
.param clock_cycles=66

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

xcase1 case1_outp case1_outn case1_srcp case1_srcn phase1a_logic phase1_logic vdd vdd_logic overload_fixture step={step_1} burst=0
xcase2 case2_outp case2_outn case2_srcp case2_srcn phase1a_logic phase1_logic vdd vdd_logic overload_fixture step={step_2} burst=0
xcase3 case3_outp case3_outn case3_srcp case3_srcn phase1a_logic phase1_logic vdd vdd_logic overload_fixture step={step_3} burst=0
xcase4 case4_outp case4_outn case4_srcp case4_srcn phase1a_logic phase1_logic vdd vdd_logic overload_fixture step={step_4} burst=0
xcase5 case5_outp case5_outn case5_srcp case5_srcn phase1a_logic phase1_logic vdd vdd_logic overload_fixture step=0 burst={burst_5}

* floating nodes start near their sampled values, as in held.spice
.ic v(xcase1.xdut.gp)=0.76 v(xcase1.xdut.gn)=0.76 v(xcase1.xdut.dp)=1.43 v(xcase1.xdut.dn)=1.43
.ic v(xcase2.xdut.gp)=0.76 v(xcase2.xdut.gn)=0.76 v(xcase2.xdut.dp)=1.43 v(xcase2.xdut.dn)=1.43
.ic v(xcase3.xdut.gp)=0.76 v(xcase3.xdut.gn)=0.76 v(xcase3.xdut.dp)=1.43 v(xcase3.xdut.dn)=1.43
.ic v(xcase4.xdut.gp)=0.76 v(xcase4.xdut.gn)=0.76 v(xcase4.xdut.dp)=1.43 v(xcase4.xdut.dn)=1.43
.ic v(xcase5.xdut.gp)=0.76 v(xcase5.xdut.gn)=0.76 v(xcase5.xdut.dp)=1.43 v(xcase5.xdut.dn)=1.43

.subckt overload_fixture outp outn srcp srcn phase1a_logic phase1_logic vdd vdd_logic step=0 burst=0
* 10 mV of DC before the reset, the gain step after the overload
vdc_p mid_p 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in + 5m} {t_gain} {vcm_in + 5m} {t_gain + 1n} {vcm_in + 7.5m})
vdc_n mid_n 0 pwl(0 {vcm_in} {t_dc} {vcm_in} {t_dc + 1n} {vcm_in - 5m} {t_gain} {vcm_in - 5m} {t_gain + 1n} {vcm_in - 7.5m})

* overload step
vstep_p step_p mid_p pwl(0 0 {t_over} 0 {t_over + 1n} {step} {t_over + t_length} {step} {t_over + t_length + 1n} 0)
vstep_n step_n mid_n pwl(0 0 {t_over} 0 {t_over + 1n} {-step} {t_over + t_length} {-step} {t_over + t_length + 1n} 0)

* burst of whole cycles, ended by an equal sine of opposite sign
vburst_p burst_p step_p sin(0 {burst} {f_burst} {t_over})
vburst_n burst_n step_n sin(0 {-burst} {f_burst} {t_over})
vburst_end_p srcp burst_p sin(0 {-burst} {f_burst} {t_over + t_length})
vburst_end_n srcn burst_n sin(0 {burst} {f_burst} {t_over + t_length})

ireference vdd iref dc 10u
rsource_p srcp inp 500 noisy=0
rsource_n srcn inn 500 noisy=0
cadc_p outp 0 1p
cadc_n outn 0 1p
xdut inp inn outp outn iref phi1a phi1 vdd 0 channel
xbuffer_phi1a phase1a_logic 0 0 vdd_logic vdd_logic phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 vdd_logic vdd_logic phi1 sky130_fd_sc_hd__buf_2
.ends overload_fixture

.control
save v(phase1_logic) v(valid_logic)
+ v(case1_srcp) v(case1_srcn) v(case1_outp) v(case1_outn) v(xcase1.xdut.dp) v(xcase1.xdut.dn)
+ v(case2_srcp) v(case2_srcn) v(case2_outp) v(case2_outn) v(xcase2.xdut.dp) v(xcase2.xdut.dn)
+ v(case3_srcp) v(case3_srcn) v(case3_outp) v(case3_outn) v(xcase3.xdut.dp) v(xcase3.xdut.dn)
+ v(case4_srcp) v(case4_srcn) v(case4_outp) v(case4_outn) v(xcase4.xdut.dp) v(xcase4.xdut.dn)
+ v(case5_srcp) v(case5_srcn) v(case5_outp) v(case5_outn) v(xcase5.xdut.dp) v(xcase5.xdut.dn)
tran 20n $&t_stop 0 20n
wrdata phase.txt v(phase1_logic) v(valid_logic)
let case_in = v(case1_srcp) - v(case1_srcn)
let case_out = v(case1_outp) - v(case1_outn)
let case_cm = (v(case1_outp) + v(case1_outn))/2
let case_held = (v(xcase1.xdut.dp) + v(xcase1.xdut.dn))/2 + abs(v(xcase1.xdut.dp) - v(xcase1.xdut.dn))/2
wrdata case1.txt case_in case_out case_cm case_held
let case_in = v(case2_srcp) - v(case2_srcn)
let case_out = v(case2_outp) - v(case2_outn)
let case_cm = (v(case2_outp) + v(case2_outn))/2
let case_held = (v(xcase2.xdut.dp) + v(xcase2.xdut.dn))/2 + abs(v(xcase2.xdut.dp) - v(xcase2.xdut.dn))/2
wrdata case2.txt case_in case_out case_cm case_held
let case_in = v(case3_srcp) - v(case3_srcn)
let case_out = v(case3_outp) - v(case3_outn)
let case_cm = (v(case3_outp) + v(case3_outn))/2
let case_held = (v(xcase3.xdut.dp) + v(xcase3.xdut.dn))/2 + abs(v(xcase3.xdut.dp) - v(xcase3.xdut.dn))/2
wrdata case3.txt case_in case_out case_cm case_held
let case_in = v(case4_srcp) - v(case4_srcn)
let case_out = v(case4_outp) - v(case4_outn)
let case_cm = (v(case4_outp) + v(case4_outn))/2
let case_held = (v(xcase4.xdut.dp) + v(xcase4.xdut.dn))/2 + abs(v(xcase4.xdut.dp) - v(xcase4.xdut.dn))/2
wrdata case4.txt case_in case_out case_cm case_held
let case_in = v(case5_srcp) - v(case5_srcn)
let case_out = v(case5_outp) - v(case5_outn)
let case_cm = (v(case5_outp) + v(case5_outn))/2
let case_held = (v(xcase5.xdut.dp) + v(xcase5.xdut.dn))/2 + abs(v(xcase5.xdut.dp) - v(xcase5.xdut.dn))/2
wrdata case5.txt case_in case_out case_cm case_held
.endc
