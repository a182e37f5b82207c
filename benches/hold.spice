* hold state with the held charge stood in for
* The floating nodes have no DC path in the hold, so the operating point would put them where
* gmin and junction leakage pull. These noiseless 100 Mohm ties are a measurement aid that stands
* for the held charge. 1 Gohm lost to the leakage of S_IN at 85 C (7 pA), and 100 Mohm still
* moves nothing above 1 kHz.
vphase1a phase1a_logic 0 0
vphase1 phase1_logic 0 0
vgain gain_logic 0 0
rtie_gp xdut.gp xdut.vgb 100meg noisy=0
rtie_gn xdut.gn xdut.vgb 100meg noisy=0
rtie_dp xdut.dp xdut.vref 100meg noisy=0
rtie_dn xdut.dn xdut.vref 100meg noisy=0
