* FRAME-NULL two-stage Miller OTA with continuous-time CMFB and R2 feedback

.subckt ota sp sn op on vcm1 nbias pbias vdd vss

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

* Miller compensation
XRZ1 x1 z1 vss sky130_fd_pr__res_high_po w=2.85 l=7.51 $ about 1 kohm, above 1/gm of XM5
XRZ2 x2 z2 vss sky130_fd_pr__res_high_po w=2.85 l=7.51 $ matches XRZ1
XCC1 z1 on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF, 60 deg or more at ff 85 C
XCC2 z2 op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XCC1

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
XRDEG ctail ctref vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kohm, sets the CM loop gain
XM10 cmfb sense ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for ss headroom
XM12 cref vcm1 ctref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM10
XM11 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a fifth of XM3
XM13 cref cref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM11

* feedback, R2 with its phase-lead capacitor
* C2 is sized so that R2 C2 matches R_L times the summing node capacitance (about
* 1.6 pF). It cancels the summing node pole inside the loop and sets the stage bandwidth.
XR2P op sp vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ 3.9 kohm
XR2N on sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ matches XR2P
XC2P sp op sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF
XC2N sn on sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ matches XC2P


.ends ota
