* floating nodes start near the values they sample
* ngspice takes the operating point with the co-simulated phases low, where the floating
* nodes would sit wherever leakage puts them (the gates near 0 V). Starting from there, the
* first sample before rst_n's release is far too short. These values are held through the
* operating point only, and the first sample trims what they miss at each corner.
.ic v(xdut.gp)=0.76 v(xdut.gn)=0.76 v(xdut.dp)=1.43 v(xdut.dn)=1.43
