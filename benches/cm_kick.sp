FRAME-NULL cm_kick: common-mode current kicks into the OTA outputs and the summing nodes, both modes
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include hold.spice

.param vcm_in=0.9
vsource_p srcp 0 dc {vcm_in}
vsource_n srcn 0 dc {vcm_in}

* kicks
* Eight 20 ns kicks, one every t_gap, first into op and on, then into sp and sn. The same
* current goes into both nodes of a pair, so only the common-mode loops answer. measure.kick
* reads the order from KICKS and the times from these parameters.
.param t_first=0.3e-6 t_gap=1.2e-6 t_width=20e-9
.param t_stop={t_first + 8*t_gap}
.csparam t_stop={t_stop}
.csparam vdd_level={vdd}
ikick_op1 0 xdut.xcore.op pulse(0 20u {t_first + 0*t_gap} 1n 1n {t_width} 1)
ikick_on1 0 xdut.xcore.on pulse(0 20u {t_first + 0*t_gap} 1n 1n {t_width} 1)
ikick_op2 0 xdut.xcore.op pulse(0 200u {t_first + 1*t_gap} 1n 1n {t_width} 1)
ikick_on2 0 xdut.xcore.on pulse(0 200u {t_first + 1*t_gap} 1n 1n {t_width} 1)
ikick_op3 0 xdut.xcore.op pulse(0 1m {t_first + 2*t_gap} 1n 1n {t_width} 1)
ikick_on3 0 xdut.xcore.on pulse(0 1m {t_first + 2*t_gap} 1n 1n {t_width} 1)
ikick_op4 0 xdut.xcore.op pulse(0 -1m {t_first + 3*t_gap} 1n 1n {t_width} 1)
ikick_on4 0 xdut.xcore.on pulse(0 -1m {t_first + 3*t_gap} 1n 1n {t_width} 1)
ikick_sp1 0 xdut.sp pulse(0 20u {t_first + 4*t_gap} 1n 1n {t_width} 1)
ikick_sn1 0 xdut.sn pulse(0 20u {t_first + 4*t_gap} 1n 1n {t_width} 1)
ikick_sp2 0 xdut.sp pulse(0 200u {t_first + 5*t_gap} 1n 1n {t_width} 1)
ikick_sn2 0 xdut.sn pulse(0 200u {t_first + 5*t_gap} 1n 1n {t_width} 1)
ikick_sp3 0 xdut.sp pulse(0 1m {t_first + 6*t_gap} 1n 1n {t_width} 1)
ikick_sn3 0 xdut.sn pulse(0 1m {t_first + 6*t_gap} 1n 1n {t_width} 1)
ikick_sp4 0 xdut.sp pulse(0 -1m {t_first + 7*t_gap} 1n 1n {t_width} 1)
ikick_sn4 0 xdut.sn pulse(0 -1m {t_first + 7*t_gap} 1n 1n {t_width} 1)

* Trapezoidal integration leaves an 80 uV two-step ringing after the largest kicks, so
* the tail figure uses Gear.
.options method=gear

* The hold state comes from hold.spice, with its ties. The ties change nothing in the
* sample, so the second run only raises the phases. The last two runs repeat both states in
* the 30 dB mode.
.control
save v(xdut.xcore.op) v(xdut.xcore.on) v(xdut.sp) v(xdut.sn)
tran 1n $&t_stop 0 4n
let ota_cm = (v(xdut.xcore.op) + v(xdut.xcore.on))/2
let sum_cm = (v(xdut.sp) + v(xdut.sn))/2
let ota_diff = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata kick_hold.txt ota_cm sum_cm ota_diff
alter vphase1a dc = $&vdd_level
alter vphase1 dc = $&vdd_level
tran 1n $&t_stop 0 4n
let ota_cm = (v(xdut.xcore.op) + v(xdut.xcore.on))/2
let sum_cm = (v(xdut.sp) + v(xdut.sn))/2
let ota_diff = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata kick_sample.txt ota_cm sum_cm ota_diff

* 30 dB mode
alter vgain dc = $&vdd_level
tran 1n $&t_stop 0 4n
let ota_cm = (v(xdut.xcore.op) + v(xdut.xcore.on))/2
let sum_cm = (v(xdut.sp) + v(xdut.sn))/2
let ota_diff = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata kick_sample_30.txt ota_cm sum_cm ota_diff
alter vphase1a dc = 0
alter vphase1 dc = 0
tran 1n $&t_stop 0 4n
let ota_cm = (v(xdut.xcore.op) + v(xdut.xcore.on))/2
let sum_cm = (v(xdut.sp) + v(xdut.sn))/2
let ota_diff = v(xdut.xcore.op) - v(xdut.xcore.on)
wrdata kick_hold_30.txt ota_cm sum_cm ota_diff
.endc
