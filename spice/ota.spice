* FRAME-NULL two-stage Miller OTA with continuous-time CMFB and R2 feedback

.subckt ota sp sn op on vcm1 gain_hi nbias pbias vdd vss

* low-density bias for both tails
* The tails sit under a 0.95 V input common mode. We mirror them at a quarter of the
* unit current density to keep vdsat under 0.1 V and 0.1 V of margin at ss -40 C.
XMB1 nlow pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA from two pbias units
XMB2 nlow nlow vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ a quarter of unit density

* tail bias filter
* The output common mode reaches pbias through the gate-drain capacitance of XM7, XM8 and the
* driver sinks on nbias, and XM0 returns any ripple on nlow to x1 and x2 as 15 times the
* current. With the CMFB frozen that loop oscillates near 6 MHz. XRF and XCF keep the ripple
* out of XMB1 above 400 kHz, and XCN holds nlow against XM0's own Cgd at the CM crossings.
* A slower RC would flatten the CMFB's phase further, but the tail must be biased within
* 1.5 us of a 1 us supply ramp for the first reset (startup bench, ss -40 C).
XRF pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, carries no DC
XCF pgate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 mult=5 $ 4 pF, referred to vdd like XMB1's source
XCN nlow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 mult=5 $ 4 pF, about 15 ns with XMB2

* input pair and tail
XM0 tail nlow vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=24 ad=139.2 as=139.2 pd=973.92 ps=973.92 $ 15x XMB2, 300 uA
XM1 x1 sp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ wide for a low vgs under vcm1
XM2 x2 sn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ matches XM1

* first-stage loads, gates from the CMFB
* The CMFB steers the whole load. A fixed share from pbias can latch the output low
* at ss -40 C, where a starved tail sinks less than that share.
XM3 x1 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 5x XM11, 150 uA
XM4 x2 cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ matches XM3

* second stage
XM5 on x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ lvt keeps x1 high enough for XM1
XM6 op x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ matches XM5
XM7 on nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=5 ad=29 as=29 pd=202.9 ps=202.9 $ 25 units, 250 uA for 0.1 mA into R2
XM8 op nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=5 ad=29 as=29 pd=202.9 ps=202.9 $ matches XM7

* mode switch drive
* gain_lo is high in the 18 dB mode and closes every mode switch there. gain_hi_local is
* gain_hi buffered, for the PMOS halves and the ties of the 30 dB mode.
XMG1 gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMG2 gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMG3 gain_hi_local gain_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMG4 gain_hi_local gain_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* Miller compensation, fixed part
XRZ1 x1 z1 vss sky130_fd_pr__res_high_po w=2.85 l=7.51 $ about 1 kohm, above 1/gm of XM5
XRZ2 x2 z2 vss sky130_fd_pr__res_high_po w=2.85 l=7.51 $ matches XRZ1
XCC1 z1 on sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ 0.16 pF, Cc/3.8, near 30 MHz in the 30 dB mode at ss 85 C
XCC2 z2 op sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8 $ matches XCC1

* Miller compensation, 18 dB mode part
* Both plates are switched off the live nodes in the 30 dB mode and tied to vss, so the
* part neither floats nor loads z1 or the output. The switches add to XRZ1 for this part,
* and standard-vt switches of 4 and 8 um left 41 degrees of differential margin at tt -40 C 1.71 V.
XCC1S ma1 mb1 sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8 $ 0.44 pF, with XCC1 the 0.6 pF of the 18 dB mode
XCC2S ma2 mb2 sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8 $ matches XCC1S
XSMA1N z1 gain_lo ma1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ lvt, z1 and op sit near 0.9 V
XSMA1P z1 gain_hi_local ma1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ lvt, a few hundred ohm at ss -40 C
XSMB1N on gain_lo mb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matches XSMA1N
XSMB1P on gain_hi_local mb1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches XSMA1P
XSMA2N z2 gain_lo ma2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matches XSMA1N
XSMA2P z2 gain_hi_local ma2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches XSMA1P
XSMB2N op gain_lo mb2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matches XSMA1N
XSMB2P op gain_hi_local mb2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matches XSMA1P
XTMA1 ma1 gain_hi_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, 30 dB mode
XTMB1 mb1 gain_hi_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, 30 dB mode
XTMA2 ma2 gain_hi_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, 30 dB mode
XTMB2 mb2 gain_hi_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie, 30 dB mode

* output common-mode sense
XRS1 on sense vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ 30 kohm, light against R2
XRS2 op sense vss sky130_fd_pr__res_high_po w=0.69 l=62.5 $ matches XRS1
XCS1 sense on sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ cancels the sense node pole
XCS2 sense op sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches XCS1

* CMFB amplifier
* Split tails with RDEG between the sources cut the pair's gm about sevenfold,
* so the common-mode crossover sits near 40 MHz, and carry no DC at balance.
XM9 ctail nlow vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 1.5x XMB2, 30 uA
XM14 ctref nlow vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ matches XM9
XRDEG ctail cdeg vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kohm, sets the CM loop gain
* The 30 dB mode cuts Cc by 3.4, which the CM loop sees too, so its gm falls by as much there.
XRDEGH cdeg ctref vss sky130_fd_pr__res_high_po w=0.69 l=138 $ 67 kohm, in series in the 30 dB mode only
XSDEG cdeg gain_lo ctref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts XRDEGH, far below 67 kohm
XM10 cmfb sense ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for ss headroom
XM12 cref vcm1 ctref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM10
XM11 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a fifth of XM3
XM13 cref cref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM11

* feedback, R2 in four sections with their phase-lead capacitors
* Each section is 3.9 kohm with 0.6 pF across it, sized so that R2 C2 matches R_L times the
* summing node capacitance (about 1.6 pF). The 30 dB mode opens the mode switch, which
* gives four sections in series, R2 C2 unchanged and 12.04 dB more gain.
* Each section is four units, two series pairs in parallel, for matching between channels.
* The mode switch sits where sp and r2p1 rest at 0.91 V (1.01 V at 1.89 V). Its body is tied
* to sp in an isolated p-well (deep n-well at vdd), because body effect at that level gave a
* 100 um switch 190 ohm at ss -40 C 1.71 V. On, it puts about 0.18 pF of gate on sp.
* R2 and C2, op to sp
XR2P1A1 op r2p1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ 3.9 kohm unit, as in R_S
XR2P1A2 r2p1a r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P1B1 op r2p1b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P1B2 r2p1b r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2P1 r2p1 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF across its section
XR2P2A1 r2p1 r2p2a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P2A2 r2p2a r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P2B1 r2p1 r2p2b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P2B2 r2p2b r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2P2 r2p2 r2p1 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XR2P3A1 r2p2 r2p3a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P3A2 r2p3a r2p3 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P3B1 r2p2 r2p3b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P3B2 r2p3b r2p3 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2P3 r2p3 r2p2 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XR2P4A1 r2p3 r2p4a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P4A2 r2p4a sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P4B1 r2p3 r2p4b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2P4B2 r2p4b sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2P4 sp r2p3 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XSR2P r2p1 gain_lo sp sp sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ body on sp, 25 ohm at most (ss 85 C 1.71 V)

* R2 and C2, on to sn
XR2N1A1 on r2n1a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N1A2 r2n1a r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N1B1 on r2n1b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N1B2 r2n1b r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2N1 r2n1 on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XR2N2A1 r2n1 r2n2a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N2A2 r2n2a r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N2B1 r2n1 r2n2b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N2B2 r2n2b r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2N2 r2n2 r2n1 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XR2N3A1 r2n2 r2n3a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N3A2 r2n3a r2n3 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N3B1 r2n2 r2n3b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N3B2 r2n3b r2n3 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2N3 r2n3 r2n2 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XR2N4A1 r2n3 r2n4a vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N4A2 r2n4a sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N4B1 r2n3 r2n4b vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XR2N4B2 r2n4b sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P1A1
XC2N4 sn r2n3 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P1
XSR2N r2n1 gain_lo sn sn sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6 $ matches XSR2P
.ends ota
