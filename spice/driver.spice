* FRAME-NULL output driver

.subckt driver dp dn outp outn nbias pbias vdd vss

* followers
* Each sits in its own isolated p-well with the body on the source, so the body
* effect is gone. W is set by the gate peak at ss -40 C 1.71 V, which must stay
* under vdd with the output at vdd/2 + 0.2 V.
XMFP vdd dp outp outp sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ vgs 0.61 V at ss, W L 80 um2
XMFN vdd dn outn outn sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ vgs 0.61 V at ss, W L 80 um2

* current sinks, 4 x 50 uA a side
XMSP1 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSP2 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSP3 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSP4 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSN1 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSN2 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSN3 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias
XMSN4 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units of nbias

* estimated wire and p-well load
* The isolated p-well sits on the output, so its junction to the deep n-well loads it.
CWP outp vss 60f
CWN outn vss 60f

.ends driver
