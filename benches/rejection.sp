FRAME-NULL rejection: supply and source common-mode ripple in the hold, referred to the input
.include ../spice/channel.spice
.include fixture.spice
.include hold.spice

* The phase buffers share the channel's supply and its ripple, as on one die.
.param vcm_in=0.9
vsupply vdd 0 dc {vdd} ac 0
vlogic vdd_logic vdd dc 0
vsource_p srcp source_cm dc 0 ac 0.5
vsource_n srcn source_cm dc 0 ac 0.5 180
vsource_cm source_cm 0 dc {vcm_in} ac 0

.control
op
let float_gp_mv = 1000*(v(xdut.gp) - v(xdut.vgb))
let float_gn_mv = 1000*(v(xdut.gn) - v(xdut.vgb))
let float_dp_mv = 1000*(v(xdut.dp) - v(xdut.vref))
let float_dn_mv = 1000*(v(xdut.dn) - v(xdut.vref))
print float_gp_mv float_gn_mv float_dp_mv float_dn_mv
if abs(float_gp_mv) > 5 or abs(float_gn_mv) > 5 or abs(float_dp_mv) > 5 or abs(float_dn_mv) > 5
  echo Error: a floating node sits more than 5 mV from the value it samples
end

* differential gain, then the supply, then the source common mode
ac dec 1 1e5 1e7
let gain = mag(v(outp) - v(outn))
wrdata gain.txt gain

alter @vsource_p[acmag] = 0
alter @vsource_n[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 1 1e5 1e7
let supply_diff = mag(v(outp) - v(outn))
let supply_cm = mag((v(outp) + v(outn))/2)
wrdata supply.txt supply_diff supply_cm

alter @vsupply[acmag] = 0
alter @vsource_cm[acmag] = 1
ac dec 1 1e5 1e7
let source_diff = mag(v(outp) - v(outn))
wrdata common.txt source_diff
.endc
