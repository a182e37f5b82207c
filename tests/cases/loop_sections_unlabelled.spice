* the flat sections with the n side's first section on an unlabelled net: no break on that side
.subckt amp_core sp sn vdd vss
X12 op XOTA_r2p1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X13 XOTA_r2p1a XOTA_r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X16 XOTA_r2p1 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X17 XOTA_r2p1 sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X41 a_1210_n340# on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X42 on a_1210_n340# vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X43 a_1210_n340# a_1260_n340# vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X44 a_1260_n340# sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7
.ends amp_core
