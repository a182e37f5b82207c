* FRAME-NULL model bench: the blocks at their corner, and the channel in the hold
* measure.model adds the models, the cells and the channel's fixture above these lines.
.csparam vdd_level={vdd}

* channel, hold state with the held charge stood in for
.include $ROOT/benches/hold.spice
.param vcm_in=0.9
vsource_p srcp 0 dc {vcm_in} ac 0.5
vsource_n srcn 0 dc {vcm_in} ac 0.5 180

* current into the summing nodes, on in the second sweep
isum_p 0 xdut.sp dc 0 ac 0
isum_n 0 xdut.sn dc 0 ac 0 180

* transconductor, gates driven from its own vgb, drains at the OTA's virtual ground
* The 1 F bench capacitors short the summing nodes above a few Hz and carry no DC, so the
* transconductor's own CM loop still sets their level.
ireference_gm vdd iref_gm dc 10u
xbias_gm iref_gm nbias_gm pbias_gm vgb_gm vref_gm vcm1_gm vdd 0 bias
xgm gate_p gate_n sum_p sum_n vcm1_gm gain_hi nbias_gm pbias_gm vdd 0 transconductor
vgate_p gate_p vgb_gm dc 0 ac 0.5
vgate_n gate_n vgb_gm dc 0 ac 0.5 180
vshort_p sum_p short_p dc 0
vshort_n sum_n short_n dc 0
cshort_p short_p 0 1
cshort_n short_n 0 1

* one R_S of the kit's unit at the corner, near the transconductor's source voltage
vunit unit_top 0 dc 0.1
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=15.7 m=19 mult=19

* driver, gates driven from its own vref, into 1 pF
ireference_driver vdd iref_driver dc 10u
xbias_driver iref_driver nbias_driver pbias_driver vgb_driver vref_driver vcm1_driver vdd 0 bias
xdriver drive_p drive_n load_p load_n nbias_driver pbias_driver vdd 0 driver
vdrive_p drive_p vref_driver dc 0 ac 0.5
vdrive_n drive_n vref_driver dc 0 ac 0.5 180
cload_p load_p 0 1p
cload_n load_n 0 1p

.control
op
let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
let r_s_ohm = -0.1/i(vunit)
print r_s_ohm
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

* sweep 1: the mixer drives the channel
ac dec 40 1e5 1e9
let source = v(srcp) - v(srcn)
let front = (v(xdut.gp) - v(xdut.gn))/source
let channel = (v(outp) - v(outn))/source
let gm = (i(vshort_p) - i(vshort_n))/(v(gate_p) - v(gate_n))
let gate_current = i(vgate_p)
let driver = (v(load_p) - v(load_n))/(v(drive_p) - v(drive_n))
wrdata channel.txt channel
wrdata front.txt front
wrdata gm.txt gm gate_current
wrdata driver.txt driver

* sweep 2: current into the summing nodes, the mixer quiet
alter @vsource_p[acmag]=0
alter @vsource_n[acmag]=0
alter @isum_p[acmag]=1
alter @isum_n[acmag]=1
ac dec 40 1e5 1e9
let transimpedance = (v(xdut.xcore.op) - v(xdut.xcore.on))/2
let divider = (v(xdut.dp) - v(xdut.dn))/(v(xdut.xcore.op) - v(xdut.xcore.on))
wrdata core.txt transimpedance divider

* 30 dB mode: gain_hi at the supply, then both sweeps again in the other order
alter vgain dc = $&vdd_level
op
let float_gp_30_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_30_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_30_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_30_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_30_mv float_gn_30_mv float_dp_30_mv float_dn_30_mv
if abs(float_gp_30_mv) > 5 or abs(float_gn_30_mv) > 5 or abs(float_dp_30_mv) > 5 or abs(float_dn_30_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples in the 30 dB mode
end
ac dec 40 1e5 1e9
let transimpedance = (v(xdut.xcore.op) - v(xdut.xcore.on))/2
let divider = (v(xdut.dp) - v(xdut.dn))/(v(xdut.xcore.op) - v(xdut.xcore.on))
wrdata core_30.txt transimpedance divider
alter @isum_p[acmag]=0
alter @isum_n[acmag]=0
alter @vsource_p[acmag]=0.5
alter @vsource_n[acmag]=0.5
ac dec 40 1e5 1e9
let source = v(srcp) - v(srcn)
let channel = (v(outp) - v(outn))/source
wrdata channel_30.txt channel
.endc
.end
