FRAME-NULL power: supply power of the channel over one chirp with its reset
.options klu
.include ../spice/channel.spice
.include supply.spice
.include fixture.spice
.include sequencer.spice
.include chirp.spice
.include held.spice

* The phase buffers run from vdd_logic, so the figure is the channel alone.
.param vcm_in=0.9 t_reset=0.4037e-6 t_stop=2.2e-6
.csparam t_stop={t_stop}
vsource_p srcp 0 dc {vcm_in}
vsource_n srcn 0 dc {vcm_in}

.control
save i(vsupply) v(vdd)
tran 5n $&t_stop 0 5n
meas tran supply_ua avg i(vsupply) from=0.2u to=2.2u
meas tran supply_v avg v(vdd) from=0.2u to=2.2u
let power_mw = -1e3*supply_ua*supply_v
print power_mw
.endc
