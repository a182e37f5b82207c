FRAME-NULL startup: supply ramps from 0 V with rst_n low, its release, one reset, a tone in the first hold
.options klu
.include ../spice/channel.spice

* Three channels start side by side on one sequencer: a slow ramp over 100 us and a fast
* ramp of 1 us that ends with it, every node at 0 V, and a fast ramp at the start with the
* common-mode nodes of the transconductor and the OTA held at the top rail until 0.1 us after
* it. They share one run because the co-simulated sequencer survives neither a reset nor a
* second instance.
.param t_ramp_fast=1e-6 t_ramp_slow=100e-6 tone_start=2.2e-6 tone_stop=3.7e-6 f_tone=2e6 vcm_in=0.9
xfast fast_vdd fast_outp fast_outn fast_srcp fast_srcn phase1a_logic phase1_logic gain_logic start_fixture ramp_start={t_ramp_slow - t_ramp_fast} ramp={t_ramp_fast}
xslow slow_vdd slow_outp slow_outn slow_srcp slow_srcn phase1a_logic phase1_logic gain_logic start_fixture ramp_start=0 ramp={t_ramp_slow}
xrail rail_vdd rail_outp rail_outn rail_srcp rail_srcn phase1a_logic phase1_logic gain_logic start_fixture ramp_start=0 ramp={t_ramp_fast}

* rail start
* Switches hold the nodes at the ramping supply. An initial condition at vdd would put them
* 1.7 V above n-wells at 0 V, a state that ngspice cannot leave at a reltol under 1e-3.
vrail_hold rail_hold 0 pwl(0 1 {t_ramp_fast + 0.1u} 1 {t_ramp_fast + 0.1u + 1n} 0)
srail_sp xrail.xdut.sp rail_vdd rail_hold 0 rail_switch
srail_sn xrail.xdut.sn rail_vdd rail_hold 0 rail_switch
srail_op xrail.xdut.xcore.op rail_vdd rail_hold 0 rail_switch
srail_on xrail.xdut.xcore.on rail_vdd rail_hold 0 rail_switch
.model rail_switch sw(vt=0.5 vh=0 ron=10 roff=1e12)

* sequencer: rst_n released 0.5 us after the ramps, one reset 0.5 us later
.include sequencer.spice
vrst_n rst_n 0 pwl(0 0 {t_ramp_slow + 0.5u} 0 {t_ramp_slow + 0.5001u} {vdd})
vgain_sel gain_sel 0 0
vchirp chirp_rst 0 pwl(0 0 {t_ramp_slow + 1u} 0 {t_ramp_slow + 1.0001u} {vdd} {t_ramp_slow + 1.6u} {vdd} {t_ramp_slow + 1.6001u} 0)

* clock and its pacer, as in chirp.spice
* The clock runs for 95 cycles from t_clock, until valid is up. Its edges come 130 ps after
* each 20 ns, because rst_n and chirp_rst change on such an edge and the sequencer must see
* them first, as it did when all three were pulse sources with the same 100 ps edges. The
* pacer's corners fall 10 ps before the rising edges. clock_run rises in 1 ps, because the
* pacer counts its phase from the middle of that edge, and falls clear of the pacer's corners.
.param t_clock={t_ramp_slow + 0.3u}
vclock_run clock_run 0 pwl(0 0 {t_clock - 5n} 0 {t_clock - 4.999n} {vdd} {t_clock + 1.891u} {vdd} {t_clock + 1.8911u} 0)
aclock 0 clock_free clock_model
.model clock_model d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase={360*(0.5 - 0.129/20)})
aclock_run [clock_run] [clock_run_d] to_logic
aclock_gate [clock_free clock_run_d] clk_d clock_gate
.model clock_gate d_and(rise_delay=1p fall_delay=1p)
apacer clock_run pacer pacer_model
.model pacer_model square(cntl_array=[0 {vdd}] freq_array=[1m 50e6] out_low=0 out_high=1 duty_cycle=0.744 rise_time=7.44n fall_time=5.12n)
rpacer pacer 0 1meg

.subckt start_fixture supply outp outn srcp srcn phase1a_logic phase1_logic gain_logic ramp_start=0 ramp=1e-6
* supply and phase buffers follow the ramp
vsupply supply 0 pwl(0 0 {ramp_start + 1n} 0 {ramp_start + ramp + 1n} {vdd})
ireference supply iref dc 10u
rsource_p srcp inp 500
rsource_n srcn inn 500
cadc_p outp 0 1p
cadc_n outn 0 1p
xdut inp inn outp outn iref phi1a phi1 gain_hi supply 0 channel
xbuffer_phi1a phase1a_logic 0 0 supply supply phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 supply supply phi1 sky130_fd_sc_hd__buf_2
xbuffer_gain gain_logic 0 0 supply supply gain_hi sky130_fd_sc_hd__buf_2

* tone in the first hold
vsource_p srcp 0 sin({vcm_in} 10m {f_tone} {t_ramp_slow + tone_start})
vsource_n srcn 0 sin({vcm_in} -10m {f_tone} {t_ramp_slow + tone_start})
.ends start_fixture

* largest step and tolerance, cut by make convergence
.param step_cut=1 rel_tol=1e-3
.csparam max_step={1u/step_cut} rel_tol={rel_tol}

.control
save v(fast_vdd) v(slow_vdd) v(rail_vdd) v(fast_outp) v(fast_outn) v(slow_outp) v(slow_outn) v(rail_outp) v(rail_outn)
+ v(fast_srcp) v(fast_srcn) v(slow_srcp) v(slow_srcn) v(rail_srcp) v(rail_srcn)
+ v(xfast.xdut.sp) v(xfast.xdut.sn) v(xfast.xdut.vcm1) v(xfast.xdut.xcore.op) v(xfast.xdut.xcore.on)
+ v(xslow.xdut.sp) v(xslow.xdut.sn) v(xslow.xdut.vcm1) v(xslow.xdut.xcore.op) v(xslow.xdut.xcore.on)
+ v(xrail.xdut.sp) v(xrail.xdut.sn) v(xrail.xdut.vcm1) v(xrail.xdut.xcore.op) v(xrail.xdut.xcore.on)
option reltol=$&rel_tol
* Steps of up to 1 us through the quiet parts of the ramps, and the truncation error sets them elsewhere.
tran 20n 104u 0 $&max_step uic
let cm_gm = (v(xfast.xdut.sp) + v(xfast.xdut.sn))/2 - v(xfast.xdut.vcm1)
let cm_ota = (v(xfast.xdut.xcore.op) + v(xfast.xdut.xcore.on))/2 - v(xfast.xdut.vcm1)
let cm_driver = (v(fast_outp) + v(fast_outn))/2 - v(fast_vdd)/2
let tone_in = v(fast_srcp) - v(fast_srcn)
let tone_out = v(fast_outp) - v(fast_outn)
wrdata cm_fast.txt cm_gm cm_ota cm_driver
wrdata tone_fast.txt tone_in tone_out
let out_p = v(fast_outp) - v(fast_vdd)/2
let out_n = v(fast_outn) - v(fast_vdd)/2
wrdata out_fast.txt out_p out_n
let cm_gm = (v(xslow.xdut.sp) + v(xslow.xdut.sn))/2 - v(xslow.xdut.vcm1)
let cm_ota = (v(xslow.xdut.xcore.op) + v(xslow.xdut.xcore.on))/2 - v(xslow.xdut.vcm1)
let cm_driver = (v(slow_outp) + v(slow_outn))/2 - v(slow_vdd)/2
let tone_in = v(slow_srcp) - v(slow_srcn)
let tone_out = v(slow_outp) - v(slow_outn)
wrdata cm_slow.txt cm_gm cm_ota cm_driver
wrdata tone_slow.txt tone_in tone_out
let out_p = v(slow_outp) - v(slow_vdd)/2
let out_n = v(slow_outn) - v(slow_vdd)/2
wrdata out_slow.txt out_p out_n
let cm_gm = (v(xrail.xdut.sp) + v(xrail.xdut.sn))/2 - v(xrail.xdut.vcm1)
let cm_ota = (v(xrail.xdut.xcore.op) + v(xrail.xdut.xcore.on))/2 - v(xrail.xdut.vcm1)
let cm_driver = (v(rail_outp) + v(rail_outn))/2 - v(rail_vdd)/2
let tone_in = v(rail_srcp) - v(rail_srcn)
let tone_out = v(rail_outp) - v(rail_outn)
wrdata cm_rail.txt cm_gm cm_ota cm_driver
wrdata tone_rail.txt tone_in tone_out
let out_p = v(rail_outp) - v(rail_vdd)/2
let out_n = v(rail_outn) - v(rail_vdd)/2
wrdata out_rail.txt out_p out_n
.endc
