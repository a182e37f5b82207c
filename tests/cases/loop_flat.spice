* the same cell flattened as extraction writes it: devices renumbered, nets XOTA_net
.subckt amp_core sp sn vdd vss
X7 XOTA_cmfb XOTA_sense vss vss sky130_fd_pr__nfet_01v8
+ w=10 l=1
X3 XOTA_r2p1 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X0 xota_x1 XOTA_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X9 xota_x1 XOTA_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
X1 XOTA_x2 XOTA_cmfb vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5
X2 XOTA_cmfb XOTA_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
X4 op XOTA_r2p1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X5 on XOTA_r2n1b vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X6 XOTA_r2n1 on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X8 on XOTA_sense vss sky130_fd_pr__res_high_po w=0.69 l=62.5
C0 op XOTA_r2p1 0.4f
C1 XOTA_cmfb vss 3f
.ends amp_core
