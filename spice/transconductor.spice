* FRAME-NULL input transconductor, tail-less NMOS pair with its own CM loop

.subckt transconductor gp gn sp sn vcm1 gain_hi nbias pbias vdd vss

* input pair
* 19 fingers of the replica in the bias core, so vgb sets exactly 19 x its current.
XM1 sp gp srcp vss sky130_fd_pr__nfet_01v8 w=380 l=1.2 nf=19 ad=58 as=58 pd=405.8 ps=405.8 $ W L 456 um2 for flicker
XM2 sn gn srcn vss sky130_fd_pr__nfet_01v8 w=380 l=1.2 nf=19 ad=58 as=58 pd=405.8 ps=405.8 $ W L 456 um2 for flicker

* R_S, 205 ohm
* Nineteen parallel copies of the 3.9 kohm unit that forms R2 and the core resistor,
* so the gain is a ratio of like resistors.
XRSP srcp vss vss sky130_fd_pr__res_high_po w=1.41 l=15.7 m=19 mult=19 $ 3.9 kohm / 19
XRSN srcn vss vss sky130_fd_pr__res_high_po w=1.41 l=15.7 m=19 mult=19 $ 3.9 kohm / 19

* loads
* The drop is held near 0.4 V so that XMT keeps 0.1 V of margin at ff 85 C 1.71 V, where the
* constant-gm core runs the pair about 15 % hotter than at 27 C.
XRLP top sp vss sky130_fd_pr__res_high_po w=5.73 l=16.6 $ 1.0 kohm
XRLN top sn vss sky130_fd_pr__res_high_po w=5.73 l=16.6 $ 1.0 kohm

* CM actuator
XMT top ctop vdd vdd sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=26 ad=75.4 as=81.2 pd=527.8 ps=568.4 $ 0.1 V of margin at ff 85 C 1.71 V

* CM sense amplifier
* sp and sn sit on the mirror side, so a high summing node CM raises ctop and
* throttles XMT. Each half of the quad is a pair with its own 5 uA sinks and a resistor
* between its sources, which carries no DC. The pairs can move 10 uA into ctop, so it slews
* back fast after a common-mode step at the source, while the resistors bring gm back to
* that of the old 5 uA quad, which sets the crossing.
XMC1 cmmir sp cmsrc1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gates only on the summing node
XMC2 cmmir sn cmsrc2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gates only on the summing node
XMC3 ctop vcm1 cmsrc3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom at vcm1
XMC4 ctop vcm1 cmsrc4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom at vcm1
XRC13 cmsrc1 cmdeg1 vss sky130_fd_pr__res_high_po w=0.35 l=34 $ about 34 kohm
XRC24 cmsrc2 cmdeg2 vss sky130_fd_pr__res_high_po w=0.35 l=34 $ about 34 kohm

* CM sense degeneration, 30 dB mode
* The 30 dB mode's R2 is four times larger, and so is the summing nodes' common-mode
* impedance, which raises this loop's gain by 7.4 dB and left it near 27 degrees. A second
* section of degeneration cuts the quad's gm there, and the 18 dB mode shorts it.
XRC13H cmdeg1 cmsrc3 vss sky130_fd_pr__res_high_po w=0.35 l=141 $ about 141 kohm, 175 kohm in all
XRC24H cmdeg2 cmsrc4 vss sky130_fd_pr__res_high_po w=0.35 l=141 $ matches XRC13H
XSC13 cmdeg1 gain_lo cmsrc3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm near 0.4 V, small against 34 kohm
XSC24 cmdeg2 gain_lo cmsrc4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSC13
XMG1 gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMG2 gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMC5 cmmir cmmir vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit pbias geometry
XMC6 ctop cmmir vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit pbias geometry
XMC7 cmsrc1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 5 uA
XMC8 cmsrc2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 5 uA
XMC9 cmsrc3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 5 uA
XMC10 cmsrc4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 5 uA

* anti-windup
* A source common-mode step before a reset winds ctop down to vss. Once the gates are back,
* sp sits high, XMC1 and XMC2 run out of drain headroom under cmmir, and the quad returns
* only about 3 uA, which in the 30 dB mode took longer than the reset. So XMA3 holds ctop a
* little under its operating point. XMA1 copies XMT's current, and once that passes XMA2's
* sink, excess rises and XMA3 sources into ctop. Normally excess sits near vss and XMA3 is off.
XMA1 excess ctop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XMT's L, 1/260 of its width
XMA2 excess nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA, 2.3x XMA1 at ff 85 C, 4x at ss -40 C
XMA3 vdd excess ctop vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps XMA1 saturated at the floor
XCA excess vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, damps the clamp's own loop

* CM loop compensation
XCC ctop vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 $ 4 pF, the loop's dominant pole

* estimated wire load
CW1 srcp vss 10f
CW2 srcn vss 10f
CW3 top vss 20f
CW4 cmmir vss 3f
CW6 ctop vss 5f
CW7 cmsrc1 vss 2f
CW8 cmsrc2 vss 2f
CW9 cmsrc3 vss 2f
CW10 cmsrc4 vss 2f

.ends transconductor
