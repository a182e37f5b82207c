* hold state with the held charge stood in for
* The floating nodes have no DC path in the hold, so the operating point would put them where
* gmin and junction leakage pull. These noiseless 1 Gohm ties are a measurement aid that stands
* for the held charge; they move nothing above a few Hz.
vphase1a phase1a_logic 0 0
vphase1 phase1_logic 0 0
rtie_gp xdut.gp xdut.vgb 1g noisy=0
rtie_gn xdut.gn xdut.vgb 1g noisy=0
rtie_dp xdut.dp xdut.vref 1g noisy=0
rtie_dn xdut.dn xdut.vref 1g noisy=0
