* FRAME-NULL amplifier core, the OTA with its auto-zero network

.include "ota.spice"
.include "autozero.spice"

.subckt amp_core inp inn gp gn sp sn dp dn vgb vref vcm1 phi1a phi1 gain_hi nbias pbias vdd vss
XOTA sp sn op on vcm1 gain_hi nbias pbias vdd vss ota
XAZ inp inn gp gn op on dp dn vgb vref phi1a phi1 vdd vss autozero


.ends amp_core
