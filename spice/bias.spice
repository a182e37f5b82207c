* FRAME-NULL bias: reference mirrors, constant-gm core for vgb, vref replica, vcm1

.subckt bias iref nbias pbias vgb vref vcm1 vdd vss

* reference diode
* The gate is taken through a resistor that carries no DC, so iref and nbias
* stay separate ports without an ideal short between them.
XMN0 iref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nbias device
XRN0 iref nbias vss sky130_fd_pr__res_high_po w=1.41 l=2 $ gate only, value free
XCN0 nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against coupling from the mirrors

* pbias
XMN1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit pbias device
XCP1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, referred to vdd like the gates it feeds

* constant-gm core
* XMC2 with XRC is a 1/19 scale copy of one transconductor side (finger, L and
* resistor unit alike), so its gate voltage is the one vgb must carry. K = W2/W1
* sets x = gm R_S.
XMC1 coregate coregate vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1.2 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ K = 3.64 gives x = 1.37
XMC2 pcore coregate coresrc vss sky130_fd_pr__nfet_01v8 w=20 l=1.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one transconductor finger
XRC coresrc vss vss sky130_fd_pr__res_high_po w=1.41 l=15.7 $ 19 x R_S, same unit as R_S and R2
XMC3 coregate pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long L for a 1:1 mirror
XMC4 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds XMC2 drain near the pair's 0.9 V
XCC coregate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 $ 1.6 pF, the core's dominant pole

* start-up
* A pbias device holds kick high while the core is dead, and XMS3 then pulls current
* out of pcore. Once the core is up, XMS2 sinks far more than the pull-up and kick
* falls to a few mV, so the path carries no current into the running core.
XMS1 kick pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 uA
XMS2 kick coregate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 x XMC1, sinks tens of uA once the core runs
XMS3 pcore kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, off below 10 mV

* vgb buffer
* A unity-gain current-mirror OTA (B = 8) copies the core gate onto vgb, so the
* 40 pF of transconductor gates that S_IN puts on vgb never disturbs the core.
* The load is its compensation, so it is stable with the gates on and off.
* The tail runs at a quarter of the unit density, so it keeps 0.1 V of margin under
* the LVT pair at ss -40 C, where vgb sits near 0.77 V.
XBL buflow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pbias unit, 10 uA
XBD buflow buflow vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ a quarter of unit density
XBT buftail buflow vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74 $ 2 x XBD, 20 uA
XB1 bufleft vgb buftail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ weak inversion for gm
XB2 bufright coregate buftail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ as XB1
XB3 bufleft bufleft vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short L keeps the mirror pole high
XB4 bufright bufright vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XB3
XB5 bufmirror bufleft vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ B = 8
XB6 vgb bufright vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ B = 8, sources into vgb
XB7 bufmirror bufmirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA diode
XB8 vgb bufmirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sinks from vgb

* vgb buffer slew boost
* Each side copies one branch current and sinks 1.2 times the other, and the excess feeds
* the tail at 0.8 of itself, so a large error lifts the tail towards 20/(1 - 0.8) = 100 uA
* and the output towards 800 uA. Near balance both sides are off, so the loop is the class-A one.
XA1 boostup bufright vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies XB4
XA2 boostup bufmirror vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 1.2 x XB3 through XB7
XA3 boostup boostup vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the excess only
XA4 buftail boostup vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 of the excess
XA5 boostdown bufleft vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies XB3
XA6 boostmirror bufright vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.2 x XB4
XA7 boostmirror boostmirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA8 boostdown boostmirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA9 boostdown boostdown vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the excess only
XA10 buftail boostdown vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 of the excess

* vgb decoupling
XCG vgb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10 $ 8 pF, the buffer's dominant pole in the hold

* reference string for vcm1 and vdd/2
XRT vdd vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=83.3 $ 84 kohm
XRM vcm1 vhalf vss sky130_fd_pr__res_high_po w=0.35 l=5.05 $ 6 kohm
XRB vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=89.3 $ 90 kohm
XCM vcm1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, pole near 4 MHz with the string
XCH vhalf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* vref replica follower
XMR1 vdd vref repsrc repsrc sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two of the driver follower's 8 um fingers
XMR2 repsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, driver sink / 10

* vref error amplifier
* The replica source is forced to vdd/2 from the string, and vref is the gate that does it.
* In the sample the OTA outputs pull on vref through C_OUT and R_B, so the amplifier runs
* at 40 uA with 8 pF behind it. L = 2 is short enough for the mirror pole and long enough
* that the drain mismatch of XME3 and XME4 costs only a few mV of output common mode.
XME1 eamir vhalf eatail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt keeps the tail in saturation
XME2 vref repsrc eatail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as XME1
XME3 eamir eamir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror pole clear of the crossing
XME4 vref eamir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XME3
XME5 eatail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 40 uA
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10 $ 8 pF, dominant pole and charge for C_OUT

* estimated wire load
CW1 coresrc vss 5f
CW2 pcore vss 5f
CW3 kick vss 2f
CW4 vhalf vss 5f
CW5 repsrc vss 5f
CW6 eamir vss 3f
CW7 eatail vss 3f
CW8 coregate vss 5f
CW9 buftail vss 3f
CW10 bufleft vss 3f
CW11 bufright vss 3f
CW12 bufmirror vss 3f
CW13 buflow vss 3f
CW14 boostup vss 3f
CW15 boostdown vss 3f
CW16 boostmirror vss 3f

.ends bias
