* supplies of the channel and of the phase buffers
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
