FRAME-NULL startup: supply ramps from 0 V with rst_n low, its release, one reset, a tone in the first hold
.include ../spice/channel.spice

* Three channels start side by side on one sequencer: a slow ramp over 100 us and a fast
* ramp of 1 us that ends with it, every node at 0 V, and a fast ramp at the start with the
* common-mode nodes of the transconductor and the OTA at the top rail. They share one run
* because the co-simulated sequencer survives neither a reset nor a second instance.
.param t_ramp_fast=1e-6 t_ramp_slow=100e-6 tone_start=2.2e-6 tone_stop=3.7e-6 f_tone=2e6 vcm_in=0.9
xfast fast_vdd fast_outp fast_outn fast_srcp fast_srcn phase1a_logic phase1_logic start_fixture ramp_start={t_ramp_slow - t_ramp_fast} ramp={t_ramp_fast}
xslow slow_vdd slow_outp slow_outn slow_srcp slow_srcn phase1a_logic phase1_logic start_fixture ramp_start=0 ramp={t_ramp_slow}
xrail rail_vdd rail_outp rail_outn rail_srcp rail_srcn phase1a_logic phase1_logic start_fixture ramp_start=0 ramp={t_ramp_fast}
.ic v(xrail.xdut.sp)={vdd} v(xrail.xdut.sn)={vdd} v(xrail.xdut.xcore.op)={vdd} v(xrail.xdut.xcore.on)={vdd}

* sequencer: rst_n released 0.5 us after the ramps, one reset 0.5 us later, the clock
* stopped once valid is up, because its edges cost most of the run
.include sequencer.spice
vclock clk 0 pulse(0 {vdd} {t_ramp_slow + 0.3u} 100p 100p 9.9n 20n 95)
vrst_n rst_n 0 pwl(0 0 {t_ramp_slow + 0.5u} 0 {t_ramp_slow + 0.5001u} {vdd})
vchirp chirp_rst 0 pwl(0 0 {t_ramp_slow + 1u} 0 {t_ramp_slow + 1.0001u} {vdd} {t_ramp_slow + 1.6u} {vdd} {t_ramp_slow + 1.6001u} 0)

.subckt start_fixture supply outp outn srcp srcn phase1a_logic phase1_logic ramp_start=0 ramp=1e-6
* supply and phase buffers follow the ramp
vsupply supply 0 pwl(0 0 {ramp_start + 1n} 0 {ramp_start + ramp + 1n} {vdd})
ireference supply iref dc 10u
rsource_p srcp inp 500
rsource_n srcn inn 500
cadc_p outp 0 1p
cadc_n outn 0 1p
xdut inp inn outp outn iref phi1a phi1 supply 0 channel
xbuffer_phi1a phase1a_logic 0 0 supply supply phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 supply supply phi1 sky130_fd_sc_hd__buf_2

* tone in the first hold
vsource_p srcp 0 sin({vcm_in} 10m {f_tone} {t_ramp_slow + tone_start})
vsource_n srcn 0 sin({vcm_in} -10m {f_tone} {t_ramp_slow + tone_start})
.ends start_fixture

.control
save v(fast_vdd) v(slow_vdd) v(rail_vdd) v(fast_outp) v(fast_outn) v(slow_outp) v(slow_outn) v(rail_outp) v(rail_outn)
+ v(fast_srcp) v(fast_srcn) v(slow_srcp) v(slow_srcn) v(rail_srcp) v(rail_srcn)
+ v(xfast.xdut.sp) v(xfast.xdut.sn) v(xfast.xdut.vcm1) v(xfast.xdut.xcore.op) v(xfast.xdut.xcore.on)
+ v(xslow.xdut.sp) v(xslow.xdut.sn) v(xslow.xdut.vcm1) v(xslow.xdut.xcore.op) v(xslow.xdut.xcore.on)
+ v(xrail.xdut.sp) v(xrail.xdut.sn) v(xrail.xdut.vcm1) v(xrail.xdut.xcore.op) v(xrail.xdut.xcore.on)
tran 20n 104u 0 50n uic
let cm_gm = (v(xfast.xdut.sp) + v(xfast.xdut.sn))/2 - v(xfast.xdut.vcm1)
let cm_ota = (v(xfast.xdut.xcore.op) + v(xfast.xdut.xcore.on))/2 - v(xfast.xdut.vcm1)
let cm_driver = (v(fast_outp) + v(fast_outn))/2 - v(fast_vdd)/2
let tone_in = v(fast_srcp) - v(fast_srcn)
let tone_out = v(fast_outp) - v(fast_outn)
wrdata cm_fast.txt cm_gm cm_ota cm_driver
wrdata tone_fast.txt tone_in tone_out
let cm_gm = (v(xslow.xdut.sp) + v(xslow.xdut.sn))/2 - v(xslow.xdut.vcm1)
let cm_ota = (v(xslow.xdut.xcore.op) + v(xslow.xdut.xcore.on))/2 - v(xslow.xdut.vcm1)
let cm_driver = (v(slow_outp) + v(slow_outn))/2 - v(slow_vdd)/2
let tone_in = v(slow_srcp) - v(slow_srcn)
let tone_out = v(slow_outp) - v(slow_outn)
wrdata cm_slow.txt cm_gm cm_ota cm_driver
wrdata tone_slow.txt tone_in tone_out
let cm_gm = (v(xrail.xdut.sp) + v(xrail.xdut.sn))/2 - v(xrail.xdut.vcm1)
let cm_ota = (v(xrail.xdut.xcore.op) + v(xrail.xdut.xcore.on))/2 - v(xrail.xdut.vcm1)
let cm_driver = (v(rail_outp) + v(rail_outn))/2 - v(rail_vdd)/2
let tone_in = v(rail_srcp) - v(rail_srcn)
let tone_out = v(rail_outp) - v(rail_outn)
wrdata cm_rail.txt cm_gm cm_ota cm_driver
wrdata tone_rail.txt tone_in tone_out
.endc
