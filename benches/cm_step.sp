FRAME-NULL cm_step: source common-mode steps just before a nominal reset, both modes
.options klu
.include ../spice/channel.spice
.include chirp.spice

* Four channels share one sequencer and one transient, because the co-simulated sequencer
* survives neither a second analysis nor a second instance. Each source steps its common
* mode from vcm_from by step at t_dc, 0.2 us before the reset, together with the 10 mV DC of
* the settle bench. A 5 mV differential step at t_gain reads the gain of the hold.
* gain_sel rises at t_chirp, the end of the first chirp. In the second chirp, t_period later and
* in the 30 dB mode, each source steps back to vcm_from with -10 mV of DC, because C_IN still
* holds the first sample: down12 then makes the +1.2 V step, and so on, so the four steps of
* both signs reach both modes.
.param t_dc=0.2e-6 t_reset=0.4037e-6 t_gain=2.2e-6 t_chirp=2.55e-6 t_period=2.35e-6 t_stop=4.9e-6
.param t_reset_2={t_reset + t_period} gain_sel_at={t_chirp}
.csparam t_stop={t_stop}

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={5n/step_cut} rel_tol={rel_tol}
.csparam vdd_level={vdd}
xdown12 down12_outp down12_outn down12_srcp down12_srcn phase1a_logic phase1_logic gain_logic vdd vdd_logic step_fixture vcm_from=1.5 step=-1.2
xdown06 down06_outp down06_outn down06_srcp down06_srcn phase1a_logic phase1_logic gain_logic vdd vdd_logic step_fixture vcm_from=0.9 step=-0.6
xup06 up06_outp up06_outn up06_srcp up06_srcn phase1a_logic phase1_logic gain_logic vdd vdd_logic step_fixture vcm_from=0.9 step=0.6
xup12 up12_outp up12_outn up12_srcp up12_srcn phase1a_logic phase1_logic gain_logic vdd vdd_logic step_fixture vcm_from=0.3 step=1.2

* floating nodes start near the values they sample (see held.spice)
.ic v(xdown12.xdut.gp)=0.76 v(xdown12.xdut.gn)=0.76 v(xdown12.xdut.dp)=1.43 v(xdown12.xdut.dn)=1.43
.ic v(xdown06.xdut.gp)=0.76 v(xdown06.xdut.gn)=0.76 v(xdown06.xdut.dp)=1.43 v(xdown06.xdut.dn)=1.43
.ic v(xup06.xdut.gp)=0.76 v(xup06.xdut.gn)=0.76 v(xup06.xdut.dp)=1.43 v(xup06.xdut.dn)=1.43
.ic v(xup12.xdut.gp)=0.76 v(xup12.xdut.gn)=0.76 v(xup12.xdut.dp)=1.43 v(xup12.xdut.dn)=1.43

.include sequencer.spice
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

.subckt step_fixture outp outn srcp srcn phase1a_logic phase1_logic gain_logic supply logic vcm_from=0.9 step=0
ireference supply iref dc 10u
rsource_p srcp inp 500 noisy=0
rsource_n srcn inn 500 noisy=0
cadc_p outp 0 1p
cadc_n outn 0 1p
xdut inp inn outp outn iref phi1a phi1 gain_hi supply 0 channel
xbuffer_phi1a phase1a_logic 0 0 logic logic phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 logic logic phi1 sky130_fd_sc_hd__buf_2
xbuffer_gain gain_logic 0 0 logic logic gain_hi sky130_fd_sc_hd__buf_2

* step with the 10 mV DC, then the gain step
vsource_p srcp 0 pwl(0 {vcm_from} {t_dc} {vcm_from} {t_dc + 1n} {vcm_from + step + 5m}
+ {t_gain} {vcm_from + step + 5m} {t_gain + 1n} {vcm_from + step + 7.5m}
+ {t_dc + t_period} {vcm_from + step + 7.5m} {t_dc + t_period + 1n} {vcm_from - 5m}
+ {t_gain + t_period} {vcm_from - 5m} {t_gain + t_period + 1n} {vcm_from - 7.5m})
vsource_n srcn 0 pwl(0 {vcm_from} {t_dc} {vcm_from} {t_dc + 1n} {vcm_from + step - 5m}
+ {t_gain} {vcm_from + step - 5m} {t_gain + 1n} {vcm_from + step - 7.5m}
+ {t_dc + t_period} {vcm_from + step - 7.5m} {t_dc + t_period + 1n} {vcm_from + 5m}
+ {t_gain + t_period} {vcm_from + 5m} {t_gain + t_period + 1n} {vcm_from + 7.5m})
.ends step_fixture

.control
save v(xdown12.phi1a) v(xdown12.phi1) v(xdown12.gain_hi)
+ v(down12_outp) v(down12_outn) v(down12_srcp) v(down12_srcn) v(xdown12.xdut.vgb)
+ v(down06_outp) v(down06_outn) v(down06_srcp) v(down06_srcn) v(xdown06.xdut.vgb)
+ v(up06_outp) v(up06_outn) v(up06_srcp) v(up06_srcn) v(xup06.xdut.vgb)
+ v(up12_outp) v(up12_outn) v(up12_srcp) v(up12_srcn) v(xup12.xdut.vgb)
option reltol=$&rel_tol
tran 5n $&t_stop 0 $&max_step
wrdata phase.txt v(xdown12.phi1)
wrdata phase1a.txt v(xdown12.phi1a)
wrdata mode.txt v(xdown12.gain_hi)
let step_in = v(down12_srcp) - v(down12_srcn)
let step_out = v(down12_outp) - v(down12_outn)
let step_cm = (v(down12_outp) + v(down12_outn))/2 - vdd_level/2
wrdata down12.txt step_in step_out step_cm v(xdown12.xdut.vgb)
let step_in = v(down06_srcp) - v(down06_srcn)
let step_out = v(down06_outp) - v(down06_outn)
let step_cm = (v(down06_outp) + v(down06_outn))/2 - vdd_level/2
wrdata down06.txt step_in step_out step_cm v(xdown06.xdut.vgb)
let step_in = v(up06_srcp) - v(up06_srcn)
let step_out = v(up06_outp) - v(up06_outn)
let step_cm = (v(up06_outp) + v(up06_outn))/2 - vdd_level/2
wrdata up06.txt step_in step_out step_cm v(xup06.xdut.vgb)
let step_in = v(up12_srcp) - v(up12_srcn)
let step_out = v(up12_outp) - v(up12_outn)
let step_cm = (v(up12_outp) + v(up12_outn))/2 - vdd_level/2
wrdata up12.txt step_in step_out step_cm v(xup12.xdut.vgb)
.endc
