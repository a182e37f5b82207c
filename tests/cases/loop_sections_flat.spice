* R2 in four switched sections, flattened as extraction writes it, with coupling capacitors
.subckt amp_core sp sn vdd vss
X12 op XOTA_r2p1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X13 XOTA_r2p1a XOTA_r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X14 op XOTA_r2p1b vss sky130_fd_pr__res_high_po
+ w=1.41 l=15.7
X15 XOTA_r2p1b XOTA_r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X16 XOTA_r2p1 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X17 XOTA_r2p1 XOTA_r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X18 XOTA_r2p2 sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X19 XOTA_r2p1 XOTA_gain_lo sp sp sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15
X20 op XOTA_gain_lo XOTA_mb2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
X41 XOTA_r2n1 on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
X42 on XOTA_r2n1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X43 XOTA_r2n1a XOTA_r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X44 on XOTA_r2n1b vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X45 XOTA_r2n1b XOTA_r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X46 XOTA_r2n1 XOTA_r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X47 XOTA_r2n2 sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7
X48 XOTA_r2n1 XOTA_gain_lo sn sn sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15
X49 on XOTA_gain_lo XOTA_mb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
X50 on XOTA_sense vss sky130_fd_pr__res_high_po w=0.69 l=62.5
C3 op XOTA_r2p2 0.2f
C4 op sp 0.1f
C5 op vss 5f
C6 XOTA_r2n2 on 0.2f
C7 on vss 5f
.ends amp_core
