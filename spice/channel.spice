* FRAME-NULL channel: bias, transconductor, amp_core and driver wired
.subckt channel inp inn outp outn iref phi1a phi1 gain_hi vdd vss
xbias iref nbias pbias vgb vref vcm1 vdd vss bias
xgm gp gn sp sn vcm1 gain_hi nbias pbias vdd vss transconductor
xcore inp inn gp gn sp sn dp dn vgb vref vcm1 phi1a phi1 gain_hi nbias pbias vdd vss amp_core
xdriver dp dn outp outn nbias pbias vdd vss driver

* estimated wire loads between the blocks
cwire_gp gp vss 10f
cwire_gn gn vss 10f
cwire_sp sp vss 15f
cwire_sn sn vss 15f
cwire_dp dp vss 5f
cwire_dn dn vss 5f
cwire_vgb vgb vss 20f
cwire_vref vref vss 20f
cwire_vcm1 vcm1 vss 30f
cwire_nbias nbias vss 40f
cwire_pbias pbias vss 40f
.ends channel
