* hierarchical netlist of known breaks: an ota-like cell inside amp_core
.subckt amp_core sp sn vdd vss
XOTA sp sn op on vdd vss ota
XLOAD op on vss load
.ends amp_core

.subckt ota sp sn op on vdd vss
XM3 x1 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 $ load gate, broken
XM4 x2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 $ load gate, broken
XM11 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 $ diode, kept whole
XM10 cmfb sense vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XR2P op r2p1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XR2P1A2 r2p1a r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XC2P r2p1 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XR2P2 r2p1 sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XSR2P r2p1 gain_lo sp sp sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 $ mode switch, not broken
XR2N on r2n1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XR2N1A2 r2n1a r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XC2N r2n1 on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XR2N2 r2n1 sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7
XSR2N r2n1 gain_lo sn sn sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 $ mode switch, not broken
XRS1 on sense vss sky130_fd_pr__res_high_po w=0.69 l=62.5
.ends ota

.subckt load a b vss
C1 a vss 1p
C2 b vss 1p
.ends load
