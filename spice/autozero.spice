* FRAME-NULL auto-zero network, input and output storage with their switches

.subckt autozero inp inn gp gn op on dp dn vgb vref phi1a phi1 vdd vss

* C_IN
* Capm may not exceed 20 um on a side, so each C_IN is 25 squares of 20 um.
XCINP gp inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=25 mult=25 $ 20 pF against the gate load
XCINN gn inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=25 mult=25 $ matches XCINP

* S_IN drive
* One buffer pair per phase drives both sides, so both switches see the same edge.
XMIA1 phi1a_b phi1a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMIA2 phi1a_b phi1a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMIA3 phi1a_n phi1a_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMIA4 phi1a_n phi1a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* S_IN
* The NMOS does the work because vgb is near 0.77 V, where the PMOS is off at ss -40 C.
* It is wide because body effect leaves it little overdrive there, and the 40 pF of
* gates must reach vgb within 1 mV in the shortest reset of 0.3 us.
XSINP1 gp phi1a_n vgb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body effect at vgb 0.77 V, ss -40 C
XSINP2 gp phi1a_b vgb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ helps at ff only
XSINN1 gn phi1a_n vgb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XSINP1
XSINN2 gn phi1a_b vgb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XSINP2

* C_OUT
XCOUTP dp op sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=3 mult=3 $ 2 pF, 20 times the driver gate
XCOUTN dn on sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=3 mult=3 $ matches XCOUTP

* S_OUT drive
XMI1 phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMI2 phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI3 phi1_n phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMI4 phi1_n phi1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* S_OUT and R_B
* The PMOS does the work near vref. Both halves stay small because their channel
* charge lands on C_OUT, and R_B swamps their on-resistance anyway. The PMOS is a high-Vt
* device because an overload can hold dp near vdd with bp at vref, where a standard one
* leaks 6 nA at ff 85 C, enough to move the held offset by 1 mV in 3 us.
XSOUTP1 dp phi1_n bp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, offsets some PMOS charge
XSOUTP2 dp phi1_b bp vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.6 kohm at ss -40 C, 5 pA at dp = vdd, ff 85 C
XSOUTN1 dn phi1_n bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSOUTP1
XSOUTN2 dn phi1_b bn vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XSOUTP2
XRBP bp vref vss sky130_fd_pr__res_high_po w=0.69 l=30.7 $ 15 kohm, R_B C_OUT near 30 ns
XRBN bn vref vss sky130_fd_pr__res_high_po w=0.69 l=30.7 $ matches XRBP


* output limiters
* In the hold dp follows op through C_OUT, so an overload that drives op to the rail lifts
* dp above vdd, and S_OUT's PMOS drains the held charge. Each limiter compares its held
* node with vdd and pulls its OTA output down once the node reaches the rail. XMLS sits on
* the source of a replica that matches it to vdd, so the trip tracks process and supply.
* Below the trip j stays near 0 V and XMLC is off, so the linear swing sees nothing.
XMLRP vdd vdd lrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XMLSP at the same density
XMLBP lrefp vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, about 20 uA through XMLRP
XMLSP lp dp lrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA at dp = vdd
XMLUP lp lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a stronger mirror starts inside the swing at 1.71 V
XMLMP jp lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XMLSP's current into j
XMLJP jp vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm, XMLCP turns on near 4 uA
XMLCP op jp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ sinks the OTA's whole output current
XMLRN vdd vdd lrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMLRP
XMLBN lrefn vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches XMLBP
XMLSN ln dn lrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMLSP
XMLUN ln ln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMLUP
XMLMN jn ln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMLMP
XMLJN jn vss vss sky130_fd_pr__res_high_po w=0.35 l=150 $ matches XMLJP
XMLCN on jn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matches XMLCP


.ends autozero
