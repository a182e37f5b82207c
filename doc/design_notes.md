# FRAME-NULL design notes

Each note is a failure met while building the channel, with its cause and the fix that went in. Figures are from schematic runs of the benches named, at the corner named.

## Transconductor and bias

**Gain short of the budget with R_S = 250 ohm.** With x = 1.5 the body effect of the input devices (gmbs about 0.23 gm) gives G_m = gm/(1 + (gm + gmbs) R_S), so G_m R2 could not reach +19.6 dB. R_S is now 205 ohm, made of 19 copies of the 3.9 kohm unit that also forms R2, so x = 1.37 and the gain is a ratio of like resistors.

**Input devices too weak at L = 2 um.** W = 240, L = 2 gave 4.8 mS at 0.4 mA. W = 380, L = 1.2 (19 fingers) gives 6.7 mS and, at the same gain, less input noise per side (3.9 against 4.2 nV/rtHz in a .noise sweep of five sizes).

**R_S came out at 3.9 kohm.** The kit's res_high_po takes `mult` into its mismatch term only, so a `mult` of 19 left one unit. The resistor is now written with `m=19`.

**CM actuator in triode at 85 C.** With R_L = 1.5 kohm the top node left the PMOS actuator 0.13 V, and the summing node common mode was 6.6 mV off at ff 85 C. R_L is 1.2 kohm and the actuator is W = 400, L = 0.5.

**CM loop phase margin of 40 degrees.** A 20 uA sense tail with 1.6 pF on the actuator gate crossed over too fast. A 10 uA tail and 4 pF give 58 to 75 degrees over the corners in a block bench with an ideal transimpedance in place of the OTA, and 47.6 degrees at ss -40 C in the channel's stability bench.

**CM actuator in triode at ff 85 C 1.71 V.** The corners had never put ff at the low supply. There XMT kept 0.208 V of vsd against a vdsat of 0.216 V (headroom bench, -8.6 mV of margin), and the transconductor's CM loop gain fell from 517 to 186. R_L is now 1.0 kohm, which moves the top node about 80 mV up, and XMT is W = 520 (26 fingers), so it keeps 112 mV of margin there (make headroom, which now runs ff 85 C 1.71 V beside ss -40 C 1.71 V, where the least margin is 100.9 mV in the vref amplifier's tail). The cut in R_L raises the R_L noise current by 10 % and leaves the gain alone, because the summing node is a virtual ground.

**One replica instead of two.** The plan mirrors the core's current into a separate replica of one transconductor side. The core's degenerated device is that replica (one 20 um finger with one resistor unit, 1/19 of a side), so vgb is the core gate and a mirror error is gone.

**Noise above the plan's lines.** The kit's nfet thermal noise is higher than the budget assumed (gamma near 1.7), so the input devices give 4.7 nV/rtHz instead of 2.1 plus 2.4. The channel reads 6.3 to 8.3 nV/rtHz over the corners (noise bench), under the 10 nV/rtHz limit.

**Sampled gate bias 25 mV high (vgb too soft).** The pinned .ac gain and the gain in a hold that follows a real sample differed by 0.36 dB at tt. In each reset S_IN put the 40 pF of gates on vgb, whose only stiffness was the core and 1.6 pF, and vgb recovered with a time constant near 0.5 us. The sampled gates sat 25 mV above vgb's DC value and the transconductor ran hot. A unity-gain buffer (a current-mirror OTA with B = 5, 0.11 mA) now copies the core gate onto vgb with 4 pF of decoupling, and the gates reach vgb within 1 mV in 0.3 us at tt and ff. The ac bench now compares the two gains at every corner (gain_gap_db, 0.012 dB at tt -40 C).

**Buffer inside the core's loop rang.** The first buffer sat between the core and its own gate and rang with about 95 mV of overshoot, because the core's loop was faster than the buffer. The buffer now follows the core gate from outside.

**vref 8 to 14 mV low.** The replica's error amplifier had about 40 dB of gain. L = 4 in its pair and mirror cuts the error to 3 to 6 mV.

**S_IN too weak at ss -40 C.** S_IN was sized for vgb near 0.6 V, but vgb sits near 0.77 V. With body effect the NMOS is barely on there and the PMOS is off, so a 150 mV start left 9.9 mV after 0.3 us. S_IN is three times wider (nfet 24/0.15, pfet 12/0.15).

**vgb buffer tail short of headroom.** Mirrored from nbias at unit density, the buffer's tail kept 94 mV of vds minus vdsat at ss -40 C 1.71 V (headroom bench), under the 0.1 V line. It now takes a local bias at a quarter of the unit density and keeps 138 mV, for 10 uA more.

## OTA and auto-zero

**CMFB phase margin near 1 degree.** The CMFB steered the whole 150 uA load through an undegenerated pair and crossed over at 143 MHz. The CMFB pair now has split tails joined by a 20 kohm res_high_po that carries no DC at balance, with 50 fF lead capacitors across the sense resistors.

**Output latched low at ss -40 C.** With two thirds of each load fixed from pbias, an output pulled low dragged sp low through R2, the tail went into triode, and the starved pair sank less than the fixed load. The CMFB steers the whole load again.

**CMFB and main tails short of headroom at ss -40 C.** A 4/1 LVT CMFB pair left its tail 0.098 V. It is now 10/1 (0.146 V). The main tail mirrored at unit density had about 0.07 V, so both tails now take a local bias at a quarter of the unit density (0.16 V).

**pfet_01v8 threshold too high.** At 0.99 V the loads and second stage left the first-stage output too low for the input pair at ss -40 C. They use pfet_01v8_lvt.

**Differential phase margin 57.8 degrees at ff 85 C.** The Miller zero resistor was 500 ohm. It is about 1 kohm now, which gives 66 degrees in the block bench.

**Summing node pole inside the loop.** With about 1.5 pF of transconductor drain on each summing node, R2 parallel R_L puts a pole near 98 MHz, not 400 MHz. C2 = 0.6 pF across each R2 is sized so that R2 C2 matches R_L times the summing node capacitance, which cancels it.

**C_IN carried one unit's mismatch.** Copies made with `m` share one mismatch draw, and the kit's MIM and res_high_po models divide their mismatch term by the square root of `mult`, which `m` does not set. C_IN (m = 25) therefore varied like a single 20 um unit, five times too much, C_OUT 1.7 times and R_S like one unit. The three are now written with `mult` equal to `m`. In the offset bench at ss -40 C (30 samples, schematic), the offset after auto-zero stayed at 0.390 mV at 3 sigma and the offset before auto-zero fell from 4.27 to 3.61 mV. The drawn C_IN and C_OUT units are separate devices in the extraction, each with its own draw.

## Common-mode loops

**OTA common mode oscillated with its CMFB frozen.** Broken at the CMFB gates (XM3, XM4) in the hold at ff -40 C 1.89 V, the loop gain was 20.7 at DC and peaked at 27 near 2.8 MHz, and its phase rose through +180 degrees at 5.6 MHz. With the CMFB gates held at their operating point, a 20 uA kick into op and on grew into a rail-to-rail oscillation of the output common mode, so the CMFB was holding down a pair of right-half-plane poles. We held one group of gates at a time in the frozen-CMFB run to find the positive path:

| Held besides the CMFB gates | Output CM after the kick |
|---|---|
| nothing | 1.81 V peak to peak |
| R2 and C2 fed from a frozen copy of op and on | 1.87 V |
| XM7 and XM8 gates (nbias) | 0.38 V |
| XMB1 gate (pbias) | settles |
| XM0 gate | settles |

The output common mode reaches nbias through the gate-drain capacitance of XM7 and XM8 (and of the driver sinks through C_OUT). The bias block carries it to pbias, XMB1 puts it on nlow, and XM0 returns it as 15 times the current in the tail, which moves x1 and x2 together and comes back at the outputs in phase. The path through R2 into sp and sn and the tail's output conductance exists too, but its loop gain stays below 0.62 while the transconductor's CM loop holds the summing nodes. XMB1's gate now takes pbias through XRF (100 kohm, no DC) with XCF (4 pF) to vdd, and XCN (4 pF) holds nlow. The frozen-CMFB run now settles to 10 nV, and the CMFB loop crosses at 71 MHz with 59.2 degrees of margin. Its phase still rises by 4.2 degrees near 250 kHz before it falls, which is the ripple that passes the 400 kHz filter.

**A slower tail filter broke the start-up.** With 400 kohm in XRF the tail was still coming up when the first reset sampled after the fast 1 us ramp, and that first hold amplified the tone by -12.1 dB (startup bench, ss -40 C 1.71 V). 200 kohm left a 32 mV common-mode error. 100 kohm gives 18.5 dB and 14.1 mV, as before the filter. A filter at XM0's own gate was tried first: a resistor alone cost both CM margins (39 and 30 degrees), and with a capacitor a 1 mA kick left the output 4.5 mV off for 1.5 us.

**Transconductor CM margin fell once the tail stopped adding lead.** With the tail path filtered the transconductor's CM loop read 38.8 degrees at ss -40 C 1.89 V. XMC7 now sinks 5 uA instead of 10. The sense pair runs in weak inversion, so its gm and the loop's crossing halve (35 to 20 MHz at ss -40 C) while the DC gain stays. It reads 58.5 degrees there on the schematic.

**Numerical ringing in the kick bench.** The first cm_kick run read 81 uV peak to peak over the last 100 ns after the 1 mA kicks, an alternating step-to-step pattern of the trapezoidal rule. The deck integrates with Gear and reads a few uV.

## Layout

amp_core is drawn by layout/amp_core.py, which places device cells written by the kit's own Magic generators (layout/devices_*.tcl) and the OTA cell of layout/ota_layout.py. The capacitor arrays form the body, with the S_IN switches and the phi1a driver below C_IN, the phi1 driver and C_OUT with S_OUT and R_B above it, and the OTA on top, mirrored about one vertical axis.

**Empty first device cell.** In batch mode Magic's first `magic::gencell` found no box tool and wrote an empty, unnamed cell. The device scripts set `box 0 0 0 0` and load a named cell before each call.

**XM7 ten times too wide.** Magic's MOS generators take w per finger, not the total of the SPICE line. The device tables give w per finger, and the OTA script checks each device cell's finger width, length and count before placing it.

**Resistor lengths off the grid.** Magic snaps a resistor's length to 0.01 um, so a 15.625 um segment came out 15.63. XRS1 and XRS2 are five 12.5 um segments, XRDEG two of 10.33 and two of 10.32 um, and XRF 32 of 3.12 um (99.84 um against 100, within LVS's 1 %).

**Off-grid wire ends.** KLayout's x.1b flagged met1 and met2 ends taken from terminal centres between 5 nm grid points. Every coordinate is snapped to 5 nm.

**nsdm gaps between unit transistors.** Separate unit cells at 1.5 and 2.0 um pitch left 0.17 um gaps in their nsdm (nsdm.1). One nsdm rectangle covers each unit row.

**Tap strip contacts in the guard ring.** The inner tap strips' contacts ran into the ring's own contact column (licon.2, mcon.2). The strips keep their contacts 1 um from their ends.

**No common centroid for 25 + 25 units in a full 10 x 5 block.** The unit positions of such a block cannot be split into two halves of equal sum, and the same holds for 3 + 3 C_OUT units in one row of six. Both arrays have a dummy centre column, and each side takes whole columns (C_IN DPNPNNDPNPPND, C_OUT DPNNDPPND), so both centroids land on the axis.

**Cross-coupled C_IN plates.** The first cut interleaved the sides in both directions, so every met5 row line crossed top plates of the other side. The extraction gave 286 fF from gp to gn and about 163 fF from each gate to the other input, worth an estimated 0.45 dB of gain. With whole columns and the buses outside the array these are 17 fF (gp to gn), 15 fF (gp to inn) and 27 fF (gn to inp). The last two differ because the column plan is not mirror-symmetric.

**LVS opens at the switches.** The dp spine began above the row where the S_OUT drains join it, and the supply lines under the S_IN switches stopped short of their well rings. Both now run the full length.

**gn bus over the vdd line.** The met4 gate buses above C_IN ran over the met3 supply lines between the arrays, gp over vss and gn over vdd, so the extraction gave gn 34 fF to vdd against 1.7 fF for gp. Ripple on vdd reached the gates 1.4 mV per volt apart, and the channel's differential output moved 13.8 mV per volt of supply at 1 MHz with no mismatch at all (rejection bench, tt, nominal). The vss line now lies under both gate buses and the vdd line sits in the gap between the two input buses, so each gate sees 1.4 fF to vdd. The same bench reads 1.56 mV per volt, about 19 dB better, and the mismatch of the devices now sets the figure.

**GDS differed between builds.** KLayout wrote the build time into the GDS header, so the layout's hash changed with every build and a run made in one checkout could not be read in another. The script writes the GDS without time stamps now, and two builds give the same file.

## Driver

**Follower gate above vdd at ss -40 C.** A W = 60 follower at 250 uA needed vref = 1.519 V at tt and peaked above vdd at ss -40 C 1.71 V, because the LVT device's vgs is 0.62 V at tt and 0.68 V at ss. The follower is W = 160, L = 0.5 at 200 uA, with 39 mV of gate margin at ss -40 C. The vref replica follows it at 1/10 (W = 16, two 8 um fingers, 20 uA).

## Sequencer and co-simulation

**One clock later than the event table.** The phase logic reads the second synchroniser flop, so every phase moves one clock after the plan's table. valid comes 1.042 to 1.061 us after the reset starts, which still clears the 1.0 us settling point. Reading the first flop would remove the clock but take a possibly metastable value.

**Phases stuck in the first co-simulation.** d_cosim maps the first element of an instance vector to the top bit, so the clock went into chirp_rst. The instance lists its nets from the top bit down.

**Counts ran at double speed.** An adc_bridge passes a level between its two thresholds as x, and Icarus took 0, x, 1 as two rising edges. The bridge has one threshold at vdd/2, and the wrapper reads any input that is not 1 as 0.

**Edges 1 ns late.** The adc_bridge's default delay is 1 ns. It is set to 10 ps.

**One analysis and one sequencer a process.** Icarus runs a .vvp once in an ngspice process, so a deck with the co-simulated sequencer can run one analysis and hold one sequencer. The startup bench runs its three starts as three channels on one sequencer in one transient, and the ac bench drives its sampled channel from sources with the sequencer's timing.

**valid raised by rst_n's own release.** rst_n holds the sample state and presets the synchroniser high, so its release ran a full release sequence and valid rose 0.46 us later on whatever the input held at that moment (D2 of the design review). Two flops cleared by rst_n now gate valid, so it rises only after a reset that was seen low, then high with phi1a and phi1 high.

**Input quiet until S_OUT opens.** The testbench first started its tone as chirp_rst fell and every null read -33 to -40 mV, because the sample closes two or three clocks after that edge (synchroniser) and stored the tone's first cycle on C_IN. With the tone 100 ns later the null still read -1.6 mV, because S_OUT opens three clocks after S_IN and C_OUT took up the tone through the OTA. The model's frame gives the same picture (-7.5 mV at 0 ns, -25 uV at 100 ns, -0.15 uV at 200 ns). The testbench now starts its tone 160 ns after chirp_rst falls, and the datasheet asks for a quiet input until then.

**Icarus quirks in the testbench.** Icarus 13 returns 1 from $isunknown on a concatenation of known variables, so the checks use a reduction XOR compared with x. rst_n driven low at time 0 gave the flops no negedge, so it starts at x and falls at 1 ns. Checks on rising clock edges raced with rst_n edges at the same time step, so the transition checks run on the falling edge.

**Reset test on the routed netlist.** A first reset test sampled the outputs 1 ns after rst_n fell and counted 8 unknowns on the routed netlist, because the unit delays through the input buffer and flop had not passed. It samples 5 ns after the assertion.

**Per-corner slack.** OpenROAD can't link a netlist without its LEF (ORD-2010), so the flow bench times the routed netlist with OpenSTA, one corner's Liberty at a time, with the flow's SDC (5 % derate) and its SPEF. The flow's own two-corner report agreed within 4 ps.

## Benches

**Hold-state ties lost to leakage.** With S_IN widened, the 1 Gohm ties of the hold-state benches let the gates sit 6.7 mV below vgb at ss 85 C, beyond the 5 mV check, because about 7 pA of junction leakage flows there. The ties are 100 Mohm now, still noiseless, and the check stays at 5 mV.

**Benches started from a hold with the gates near 0 V.** ngspice takes the operating point with the co-simulated phases low, so the floating gates sat near 70 mV. The 0.1 us of sample before rst_n's release could not pull 40 pF that far, and the reset that followed began with the gates 400 mV below vgb. The transconductor was off, the OTA saturated, and the sample closed before it recovered, with the driver gates 0.4 V above vref. A mismatch sample then showed 0.94 mV of apparent droop (droop bench, tt 85 C) that was really the recovery. The benches with the sequencer now hold the floating nodes near their sampled values through the operating point (.ic), and the same sample shows 0.6 uV.

**Transients limited to the print step.** ngspice takes the print step as the largest time step unless one is given, so a 2 ns step made the startup bench take 200 s of CPU. Every transient gives its own largest step.

**Loop probes found by device names.** The stability bench edited element lines of the ota subcircuit by name, which the flat extraction of amp_core renumbers. It now finds each break by nets and terminals: the gates on cmfb (or ctop) of every MOSFET whose drain is elsewhere, so the diode XM11 stays whole, and every terminal on op (on) of a device that also touches sp (sn). On the schematic it moves exactly the terminals that the old placement moved and gives the same margins at ff -40 C and ss -40 C 1.89 V. On a flattened amp_core with renamed devices and added wiring capacitance it read within 0.3 degrees of the schematic.

## Model

**Probe on a net of the core.** The first block deck probed xdut.op, which is a net of amp_core, not of the channel. The probes name xdut.xcore.op, which the flat extraction keeps.

**Residual counted twice.** The model's first residual parameter was the transistors' whole residual, which already holds the part of S_IN's step that C_OUT did not take up, so the model gave -0.66 uV against -0.19 uV at tt. The bench now measures S_OUT's own step across its opening, and the model gives -0.17 uV.

**Tone window bounded by times.** Six chirps of the frame read -1.99 uV against -0.66 uV for the rest, because rounding let one extra sample into the tone window and biased the mean by a fraction of the tone. The window is counted in samples.

**Races on the step grid.** Clock edges, tone updates and model steps at the same time stamp race in Icarus, so the frame testbench puts its clock 37 ps off the step grid and its tone on half steps. The sequencer testbench still samples on the grid, which moves its reads by one 0.1 ns step and nothing measurable.

**Pole table against the extracted blocks.** The model bench fits the source pole at 156 MHz, the core's real pole at 44 MHz with a pair near 294 MHz (Q 0.93), the transconductor at 690 MHz and the driver at 580 MHz (tt), against the plan's 250, 60 and 300 MHz. The product of the five block responses matches the channel's .ac within 0.01 dB below 40 MHz, so the -1 to -2 % bandwidth error is the pole fits.

**Sequence errors that the model can't show.** A missing sample leaves the mixer DC and the chain's own offset at the output (90 mV for 10 mV of mixer DC). phi1 opening before phi1a leaves only S_IN's differential step, which the nominal extracted core makes 2.2 uV at the gates, so that error moves the output by 15 uV. A mismatched S_IN would make it larger, and a testbench that must see it can give the model a larger STEP_IN_MV.

## Datasheet

**Grid point with a run short.** A characterisation point with fewer than its 30 samples first read as a plain miss and passed the completeness check. Such a point is now incomplete, which fails `make characterise`.

**Settle deck copied for the characterisation.** The settling grid was first run with a copy of the settle deck that added a common-mode step. The settle bench now takes cm_step itself (0 by default, so its row is unchanged) and the copy is gone. The settle bench reproduced two grid points of the recorded table to every printed digit (0.3 us reset, 0 and 300 mV, ss -40 C 1.71 V) and the CI figure at ss 85 C 1.71 V (0.0102 mV).

**Run of another checkout.** The table generator checks every input hash in the run's report.json against the checkout, and the layout GDS is rebuilt with a new time stamp in each checkout, so the table of a clean-clone CI run is written in that clone.

## Overload in the chirp

In the hold the driver gate dp sits on C_OUT and follows the OTA output, dp = vref + (op - op_sampled). An input of several times full scale drives op to its rail, so dp rises 0.3 to 0.45 V above vdd, and S_OUT's PMOS (gate and well at vdd) drains the held charge. The held offset then stays wrong for the rest of the chirp while valid is high. Each side now has an output limiter that compares its held node with vdd and pulls its OTA output down once the node reaches the rail, and S_OUT's PMOS is a high-Vt device.

### Overload bench

The overload bench nulls one channel on 10 mV of DC and then overloads it six times in the hold of one chirp, 3 us each and 4.5 us apart: steps of +100, -100, +300 and -300 mV per side, a 2 MHz burst of 200 mV per side and a 20 MHz burst of 300 mV per side. It reads the held offset in quiet windows before each overload and 1.0 to 1.2 us after it, refers each shift to the input with a 2.5 mV per side step after the last overload, and reads the output common mode against vdd/2 over 0.9 to 1.1 us after each overload. The measurement checks that valid stays high from the first window to the last, and that no window runs into the next overload. Until the 20 MHz burst came, the bench ran five channels side by side in one transient, one overload each (Time step and tolerance, below, says why it changed).

| Figure | Meaning |
|---|---|
| shift_mv | shift of the held offset, input-referred, the worst of the six cases (signed) |
| cm_mv | output common mode 1 us after the overload, off vdd/2, the worst case |
| held_margin_mv | vdd less the highest driver gate during and after the overloads (negative once a gate passes the rail) |

The same figures per case carry the case's name (shift_step_3_mv, cm_burst_5_mv and so on), and held_above_burst_6_ns and the like give the time that the higher held node spends above vdd + 0.1 V during and after each overload.

The reset comes at 0.2 us and the clock stops four cycles after valid rises. Before that the clock edges took three quarters of the time steps. One run takes 64 s of CPU (tt 27 C 1.8 V, extracted core, `signoff sim` under /usr/bin/time). Most of it is device evaluation of the five extracted cores: in a trial run at ff 85 C 1.89 V, ngspice's rusage gave 32 s of matrix loading in 49 s of analysis. Trapezoidal integration took 15 % less than Gear, and clock edges of 2 ns in place of 100 ps saved only 3 s, so the plan's 40 s was not reached. With the event-driven clock of chirp.spice a run took a median of 45 s in the whole CI run of b5edd2c. The one channel with six overloads at reltol 1e-5 took 112 s at ss -40 C 1.71 V in `make convergence`, seven runs at a time (Time step and tolerance, below).

### Limiter

Each limiter is a current comparator between the held node and vdd (autozero subcircuit, XMLR to XMLC). XMLS has its gate on dp and its source on the source of XMLR, a replica whose gate and drain are on vdd. At equal current density the two gate voltages are equal, so XMLS reaches its trip current when dp reaches vdd, at any corner and supply. Its current is mirrored one to one into 150 kohm, and once that node passes the threshold of XMLC (about 4 uA), XMLC sinks op to ground. Below the trip the mirrored current is a small fraction of a microampere, j sits near 0 V and XMLC is off, so the linear swing sees only a few femtofarads on dp and op.

XMLC must sink the whole output current of the saturated OTA, because the OTA leaves its loop in an overload. With a step held, dp settles between 75 mV below vdd (ff 85 C 1.89 V) and 25 mV above it (ss -40 C 1.71 V), and at 85 C it stays 13 mV or more below vdd (overload bench, extracted core, every corner). As an overload starts, and at each half cycle of the burst, dp overshoots before XMLC takes over, by up to 0.31 V (ss -40 C 1.71 V), and it spends at most 8 ns more than 0.1 V above vdd. The high-Vt S_OUT PMOS leaks 5 pA at dp = vdd and 0.14 nA at vdd + 0.1 V at ff 85 C (DC sweep of the device alone), so neither moves the held offset by more than a few microvolts.

### Failures met on the way

**Held offset moved by -8 mV after an overload.** The fault was reproduced on the extracted core before any change: the +100 mV step moved the held offset by -8.00 mV and the -300 mV step by +8.67 mV at tt 27 C 1.8 V, and the -300 mV step by +23.2 mV at ff 85 C 1.89 V, where the burst left the output common mode 133 mV below vdd/2. The driver gate peaked at 2.15 to 2.17 V. The same bench gives -0.0024 mV and 7.0 mV at tt 27 C 1.8 V now, and at most 0.010 mV (ff -40 C 1.89 V) and 9.9 mV (ss -40 C 1.71 V) over the twelve corner points.

**A diode across R2 can't clamp early and stay linear.** A diode from op to the summing node must carry the transconductor's overload current, up to 0.8 mA, a little above the linear peak, and carry under 0.1 uA at the peak itself. In a DC sweep of candidate devices at unit width (lvt nfet and pfet diodes, with the body at the rail or at op), the best gave 1.1 uA per um at 0.4 V at ss 85 C, so such a clamp would need hundreds of microns, and its subthreshold current at the linear peak would set HD3. The limiter therefore senses dp and turns a large device on only past the trip.

**Exponential clamps cost HD3.** A first limiter mirrored the sense current, twenty times larger, into the first-stage output x2. Its current grows about one decade every 80 mV, so at the linear peak at tt (dp about 0.16 V under vdd) it still injected about 2 uA, and HD3 fell from -68.8 to -41.7 dBc (hd3 bench, tt, schematic). Into op it gave -40.5 dBc. A resistor load on the mirror output turns the limiter into a comparator, XMLC stays off below the trip, and HD3 reads -68.1 dBc on the schematic.

**A resistor load on the limiter's reference softened it.** With XMLS's source on a resistor alone, its own current lifted the reference, and XMLC, its gate on 50 kohm, could not sink the saturated OTA's current. dp stayed at 2.17 V at ss -40 C 1.71 V. The replica XMLR holds the reference node, the comparator load is 150 kohm and XMLC is 40 um wide. A 20 um XMLC let dp settle 40 to 50 mV higher.

**Leakage at the rail at ff 85 C.** With dp held within 20 mV of vdd, the shift was still -1.25 mV at ff 85 C 1.71 V (schematic). There the standard S_OUT PMOS of 0.15 um, with its source at dp and bp at vref, leaks 6.5 nA at dp = vdd through subthreshold and DIBL current, and 1 mV of shift in 3 us takes about 6 nA. A 0.5 um device leaked 0.3 pA, but its on-resistance at ss -40 C rose from 2.0 to 6.8 kohm and its channel charge by three. The high-Vt device of 0.15 um leaks 5 pA with 2.6 kohm.

**Offset runs of different netlists draw different samples.** The offset row at ff 85 C (3 sigma of 30, extracted) read 0.40 mV before the change, 0.48 mV with the 0.5 um PMOS, 0.42 mV with the high-Vt one and 0.47 mV with the final limiter. The offset before auto-zero, which neither S_OUT nor the limiter touches, moved as much (3.78, 3.49, 4.00 and 4.42 mV), because every added device takes its own mismatch draws. The ratio of the two offsets is 0.107 before, 0.137 with the 0.5 um PMOS and 0.106 with the final circuit, so only the long PMOS looks worse than its samples.

**The mirror sets both the level and the linear swing.** With the mirror into j at half the sense current, dp settled up to 120 mV above vdd at ss -40 C 1.71 V and 60 mV above it at 85 C (overload bench, extracted core). At twice the sense current it settled 16 mV under vdd at ss -40 C 1.71 V (schematic), but the comparator then started inside the linear swing, and HD3 at 0.8 Vppd fell to -52.9 dBc at ss -40 C 1.71 V and -58.9 dBc at ss 85 C 1.71 V. The one-to-one mirror gives -66.7 and -68.6 dBc there, against -66.9 and -68.9 dBc on the revision before the limiter (hd3 bench, schematic), and dp settles 25 mV above vdd at worst.

**Limiter wiring divided the gain.** The first layout ran every limiter net along the whole limiter, so dp carried about 80 um of met3, and the gain fell by 0.067 dB at ff 85 C 1.71 V (ac bench, extracted). Each line now covers only its own drops, XMLS sits next to the dp column, and the loss is 0.035 dB.

### Cost to the other rows

Worst corner of each row that the change touches, on the extracted core. The figures before the change come from the same bench on the revision before it, except start-up and core_loop, which come from the last whole sign-off run in the README.

| Row | Before | Now | Run |
|---|---|---|---|
| Gain, low end | 17.81 dB | 17.78 dB | ac, ff 85 C 1.71 V |
| HD3 at 0.8 Vppd | -69.1 dBc | -67.9 dBc | hd3, tt |
| Phase margin, OTA differential | 92.2 deg | 91.4 deg | stability, ff -40 C 1.89 V |
| Phase margin, OTA CMFB | 53.2 deg | 52.6 deg | stability, ff -40 C 1.71 V |
| core_loop, amp_core alone | 92.2 deg | 91.4 deg | `signoff run signoff/amp_core.toml` |
| Offset after auto-zero, 3 sigma of 30 | 0.40 mV | 0.47 mV (other draws, see above) | offset, ff 85 C |
| Start-up common-mode error | 47.8 mV | 48.3 mV | startup, ss -40 C 1.71 V |
| Power | 4.30 mW | 4.37 mW | power, tt |

The other rows were rerun at their worst corners only, and read: bandwidth 33.2 MHz (ss 85 C 1.71 V), noise 8.59 nV/rtHz (ss 85 C 1.71 V), settling 0.010 mV (ss 85 C 1.71 V), transconductor CM margin 58.4 deg (ss -40 C 1.89 V), channel tone 17.97 to 18.06 dB and null 0.0002 mV (tt, four points), droop 0.0003 mV (ff 85 C, four samples), model agreement -1.36 % (tt), common-mode kicks 0.19 us and 0.0013 mV (ss 85 C 1.89 V).

The limiters draw about 20 uA each through XMLR and XMLB. XMLC's drain and the op wiring load the OTA output, which costs its loops under a degree.

## Source common-mode steps

A step of the source common mode reaches the transconductor gates through C_IN at about 0.92 of its size. In the next reset S_IN puts the 40 pF of gates back on vgb, and the whole channel must be back at its operating point before S_OUT opens, about 0.72 us after the reset starts. The cm_step bench runs four such steps side by side on one co-simulated sequencer (1.5 to 0.3 V, 0.9 to 0.3 V, 0.9 to 1.5 V and 0.3 to 1.5 V, each 0.2 us before a 0.6 us reset, with the settle bench's 10 mV of DC) and holds the output common mode, the settling and the gain of the next hold. Every figure below is from `signoff sim` on the extracted amp_core with the other blocks as schematics.

**Output common mode 200 to 330 mV high after a nominal reset.** Before the changes below, the cm_step bench at ss -40 C 1.71 V read an output common mode 331.5 mV above vdd/2 after the 1.5 to 0.3 V step, 201.6 mV after 0.9 to 0.3 V and 200.5 mV after 0.3 to 1.5 V. The hold that followed the two 1.2 V steps had 16.39 and 19.80 dB of gain. The differential output still settled to a few uV, which is why the settle bench never saw the fault. Three things added up:

| Node | What it did in the reset |
|---|---|
| vgb | thrown 0.9 V by the gates when S_IN closed, then back at about 1.65 V/us, so still 106 mV off 0.54 us later |
| ctop, the transconductor CM loop | wound up 250 mV while the gates were off, then unwound at 1.25 V/us (5 uA into 4 pF), so sp and sn sat 0.85 V low until about 1.1 us |
| vref | pulled 0.21 to 0.24 V by the OTA outputs through C_OUT and R_B, then overshot by up to 0.26 V while the OTA recovered |

S_OUT opened while the OTA outputs or vref were still moving, and the driver gates kept the difference for the whole chirp.

**vgb buffer limited by its tail.** The current-mirror buffer could move at most B = 5 times its 20 uA tail into 44 pF. We added adaptive biasing to its tail. Each side copies one branch current and subtracts 1.2 times the other, and the excess feeds the tail at 0.8 of itself, so a large error lifts the tail towards 100 uA. Near balance the extra branches carry nothing, so the small-signal loop is still the class-A one, and the 20 % dead band keeps mismatch from turning the boost on at rest. A gain of 0.9 in place of 0.8 took only 0.04 us off the return at ss -40 C, so we kept 0.8.

**Downward steps still slow at B = 5.** When the gates pull vgb to about -0.05 V, XB2 alone carries the tail with its gate at 0.775 V, the tail node falls to 0.14 V, and the boost gives far less than its full current. vgb then took 0.20 us to come within 100 mV after the 1.5 to 0.3 V step (ss -40 C 1.71 V). Doubling the input pair to W = 80 gained 0.01 us and cost 5 degrees of hold margin. B = 8 gave 0.12 us but left 46.7 degrees in the hold at ff -40 C 1.89 V, because the hold's only load is the decoupling. With the decoupling raised from 4 to 8 pF the hold margin is back at 62.3 degrees and the step takes 0.13 us. The quiescent output branch is 80 uA. At rest XA8 sinks more than XA5 sources, so XA8 and XA9 sit at the edge of the dead band and make headroom lists them with 45 and 86 mV at ff 85 C 1.71 V, carrying almost nothing.

**Upward steps limited by S_IN, not by the buffer.** After a step up the gates sit above vgb, so S_IN's NMOS sees vgb as its source and has little overdrive at ss -40 C. The gates lag vgb by up to 300 mV and push charge into it for about 0.3 us, so vgb takes 0.33 us to come within 10 mV although it has slewed to within 100 mV in 0.07 us. Only a stronger S_IN in amp_core would shorten this, and the channel recovers without it.

**Transconductor CM loop wound up.** With the gates off, the CM loop throttled XMT as far as it could, and at 5 uA into 4 pF it took as long to come back as it had taken to get there. A first cure ran the sense quad from one 20 uA tail with a 17 kohm res_high_po under each device, which kept the transconductance and the crossing and slewed four times faster, but the resistors dropped 85 mV of DC and left the tail XMC7 41.7 mV of vds - vdsat at ss -40 C 1.71 V (make headroom), under the 0.1 V budget. The quad is now two pairs (XMC1 with XMC3, XMC2 with XMC4), each with its own two 5 uA sinks and 34 kohm between its sources. That resistor carries no DC, so the sinks keep 148.8 mV there, and the pairs move up to 10 uA into ctop, twice the old quad. The cm_step figures at ss -40 C 1.71 V moved by 0.1 mV between the two versions. The planted fault that leaves out XCC needed new context lines, and it still fails stability_gm_cm (33.7 to 40.5 degrees at the four ss points).

**vref amplifier too soft.** It ran at 10 uA with L = 4 devices into 2.4 pF. It runs at 40 uA into 8 pF now. L = 1 devices first gave a vref loop with 88 degrees, but the drain mismatch of the mirror cost about 6 mV of output common mode at ss -40 C 1.71 V, so the amplifier devices are L = 2 (output common mode error 16.5 mV there with B = 5 in the vgb buffer, against 19.3 mV with L = 1).

**First reset after a fast supply ramp.** The startup bench's worst common-mode error rose from 47.8 mV to 64.0 mV (ss -40 C 1.71 V, fast ramp, driver output). The transconductor's common mode now settles before the first reset, but the OTA's common mode is still about 46 mV high when S_OUT opens and drifts back afterwards, and the driver gates keep that step. The slow part is inside amp_core (the OTA's bias filter). The row limit is 100 mV.

### Results

cm_step bench at ss -40 C 1.71 V, before and after:

| Step | Output CM error (mV) | | Gain of the next hold (dB) | | vgb within 100 mV (us) | | vgb within 10 mV (us) | |
|---|---|---|---|---|---|---|---|---|
| 1.5 to 0.3 V | 331.5 | -14.2 | 16.39 | 18.18 | 0.54 | 0.13 | 0.59 | 0.21 |
| 0.9 to 0.3 V | 201.6 | -14.5 | 18.19 | 18.19 | 0.26 | 0.06 | 0.41 | 0.14 |
| 0.9 to 1.5 V | -11.1 | -14.9 | 18.23 | 18.19 | 0.11 | 0.02 | 0.47 | 0.27 |
| 0.3 to 1.5 V | 200.5 | -15.3 | 19.80 | 18.19 | 0.40 | 0.07 | 0.59 | 0.33 |

The vgb times run from S_IN closing. Over the twelve points of the rows the worst output common-mode error is 15.3 mV, the worst settling error 0.0002 mV and the gain 17.82 to 18.27 dB, and vgb is within 100 mV by 0.13 us and within 10 mV by 0.33 us. The four steps differ by 2.4 mV at most at any point (ss 85 C 1.71 V), so most of the common-mode error is the static offset of vref's replica, not the step.

With mismatch, the offset after auto-zero at ss -40 C 1.71 V is 0.393 mV at 3 sigma of 30 after the 0.3 to 1.5 V step and 0.393 mV after 1.5 to 0.3 V (`make characterise-steps`). The design review had found 2.92 mV at 3 sigma of 10 after the step up on the old netlists.

Phase margins of the bias loops, worst state, bias_loops design aid at all twelve points:

| Loop | Before (degrees) | After (degrees) | Worst point |
|---|---|---|---|
| vgb buffer | 66.0 | 62.3 | ff -40 C 1.89 V, hold |
| vref amplifier | 71.8 | 80.3 | ff -40 C 1.89 V, hold |

The other rows that these blocks touch, at all twelve points: gain 17.81 to 18.27 dB, bandwidth 33.07 MHz at least, noise 8.59 nV/rtHz at most, settling 0.004 mV at most, phase margins of 92.3, 54.3 and 61.5 degrees (OTA, OTA CM, transconductor CM), common-mode kicks back within 1 mV by 0.19 us, the channel's tone at 17.81 to 18.26 dB with a null of 0.0002 mV, start-up error 64.0 mV at most with the first hold at 17.81 to 18.25 dB. Power at tt is 4.55 mW against 4.30 mW before. The offset row (30 samples at ss and ff, both temperature ends) gave 0.400 mV at worst (ff 85 C) with the B = 8 buffer and the single-tail quad, against 0.40 mV before.

## Supply and common-mode rejection

The rejection bench drives the channel in the hold state (held nodes tied, as in the ac bench) with an .ac source on the supply, which also feeds the phase buffers, and then on the source common mode, and refers the differential output to the input by the differential gain at the same frequency. Without mismatch the extracted core gave 55 dB of supply rejection at 1 MHz, set by the gate bus over the vdd line (see Layout). After that fix the figure is set by mismatch, 70.6 dB at worst of 10 samples at tt and 69.2 dB at ff 85 C 1.89 V (make characterise-rejection). The common-mode rejection is 41 to 47 dB. It comes from the matching of the two transconductor sides, because the tail-less pair passes a common-mode input as current on both sides and only their difference in G_m reaches the output, and no cheap change moves it. The output common mode follows about 0.51 V per volt on vdd up to 1 MHz, as vdd/2 should, and less above the vref amplifier's bandwidth.

## Bench time

The benches with the co-simulated sequencer spent most of their time steps on the 50 MHz clock. The clock was a pulse source with 100 ps edges, and each of its corners is a permanent breakpoint, after which ngspice cuts the next step to a tenth of the gap to the following corner and then doubles it step by step. Every edge therefore cost about 15 time steps, whatever the circuit was doing. We now clock the sequencer from an event-driven oscillator (d_osc through a d_and gate) that the analog solver never sees, and we stop it once valid is up in the benches that then only wait. The quiet hold runs with a larger largest step, and the benches read their windows from a regular grid made by `linearize`.

### Sequencer clock

The clock rises at 5.08 ns and every 20 ns after, which is where the bridge used to pass the edges of the pulse source. In the offset, droop and settle benches the phases now switch within 3 ps of where they did. A second XSPICE source, the pacer, drives nothing. Its corners are temporary breakpoints, which unlike permanent ones do not shorten the steps that follow, and one of them falls 10 ps before each rising edge. chirp.spice holds both, with `clock_cycles` as before, and the clock reaches the sequencer as the digital node `clk_d`, so a bench that brings its own clock must drive that node (the startup bench does).

**An event-driven clock alone made Icarus step back.** With the pacer left out, the droop bench with a 20 ns largest step printed "time reversal in Icarus Shim VPI" at the clock edges on which the phases change (105, 165 and 185 ns, tt -40 C 1.89 V, extracted amp_core), and signoff voids such a run. d_cosim advances Icarus to the end of a converged step. When Icarus answers with a phase change in the middle of that step, d_cosim cuts the step back to just after the change, and if the truncation error then rejects the shortened step, the simulator returns to a time before the edge that Icarus has already passed. A 10 ns step still failed once, and only 5 ns steps ran clean. The pulse source never met this, because the step that held an edge started within about 10 ps of it. The pacer restores that point before every rising edge. Every point of the offset, droop, settle, startup, channel, hd3 and power rows has since run without the message (signoff sim, offset and droop with 3 samples a point).

**The pacer stopped in femtosecond steps.** In the startup bench the first pacer stopped its control 35 ps before one of its own corners. The square model then set breakpoints ever closer to the current time, about a dozen time points fell within 0.1 fs of each other, and the post rejected cm_fast.txt as not strictly increasing. clock_run now falls where the pacer is far from a corner (1 ns into a cycle in chirp.spice, in the middle of the high part in the startup bench).

**The pacer's phase depends on how its control rises.** The square model adds frequency times the step to its phase, so during a 100 ps rise of its control it gained 15 ps on the ideal (a test deck with the pacer alone). The startup bench, whose clock starts at 100.3 us, raises the pacer's control in 1 ps.

**The pulse clock reached the sequencer late in the startup bench.** With the pulse source, the phase edges after rst_n's release fell 0.70 ns later than one clock period from the first edge (100.541879 against 100.541180 us, tt -40 C 1.89 V). The bridge saw the pulse source's edge only at the first time step beyond its threshold, and during the release the steps were sparse. The event-driven clock has no such error. rst_n and chirp_rst change on a clock edge in that bench, so its clock comes 130 ps after each 20 ns to let the sequencer see them first, as it did with three identical pulse sources.

**HD3 relied on the clock's short steps.** The hd3 bench read -69.09 dBc at tt with the pulse clock and -68.15 dBc without it, both with a 2 ns largest step. With a 1 ns step the event-driven clock gives -69.09 dBc again, and 0.5 ns gives -69.09 dBc too, so the bench now takes 1 ns. The run still costs less than before (7.9 against 11.0 s).

### Larger steps in the quiet hold

| Bench | Largest step | Grid of the windows |
|---|---|---|
| offset | 20 ns (was 5 ns) | 5 ns |
| droop | 1 us (was 20 ns) | 20 ns |
| startup | 1 us (was 50 ns) | none, the truncation error keeps the tone's steps near 20 ns |

The windows keep their times. A mean over a regular grid is a time average, where a mean over raw time points weighs the dense parts more. In the nominal runs the two agree to 1e-6 mV, but at the characterisation point of a 0.3 us reset after a 300 mV common-mode step, where the OTA output still moves during the window of the offset before auto-zero, one sample read 1.146 mV with the pulse clock, 1.462 mV from raw 5 ns steps with the new clock and 1.081 mV from the 5 ns grid (offset bench, ss -40 C 1.71 V, sample 2). The offset after auto-zero at that point moved from -0.417 to -0.431 mV, because the reset does not finish there and the phases moved by a few ps.

### The slow start rings near 1.2 V

In the startup bench the slow channel's common-mode loops oscillated between 62 and 68 us of the 100 us ramp, with the supply near 1.2 V. The transconductor's output common mode swings 340 mV peak to peak and the OTA's 470 mV, at a frequency that rises from about 13 to 33 MHz with the supply (tt -40 C 1.89 V, extracted amp_core). The oscillation is the same with Gear integration, so it is not trapezoidal ringing. It dies out as the supply rises and leaves no mark on the rows, but it held the time step near 0.5 ns and took 2346 of the 4013 time steps of the run. With the split sense quad of the transconductor (Source common-mode steps, above) it still rings there, with 0.79 V peak to peak at the transconductor's output common mode between 60 and 70 us, but the run holds 1880 time points, 279 of them in that stretch, and takes 19.6 s (whole run of b5edd2c, tt -40 C 1.89 V).

### Outputs against vdd/2

The settle bench also prints out_cm_mv, the signed worst of outp - vdd/2 and outn - vdd/2 over the check window (from 1.0 us after the reset starts to the end of the record), and the startup bench prints the mean of each output against its own supply's half over the last 0.5 us of each start, with out_cm_mv the worst of the three starts.

Over the rows' twelve points (signoff sim of both benches, extracted amp_core) the settle bench reads -4.4 mV at ff 85 C 1.89 V to -9.7 mV at ss -40 C 1.71 V, with both outputs within 3 uV of each other. The startup bench reads -49.7 mV at ss -40 C 1.71 V and +26.3 mV at ss 85 C 1.89 V, both from the fast start, and -4.2 to -20.9 mV from the slow and rail starts.

### CPU time of one run, before and after the clock change

Each deck was rerun alone from its run folder under /usr/bin/time, one ngspice thread, on the extracted amp_core. Other simulations shared the machine (load about 3.5 on 8 cores), so the runs at tt -40 C 1.89 V were made twice and the lower figure is given, and the others once.

| Bench | CPU s before | CPU s after | Time points before | Time points after |
|---|---|---|---|---|
| offset (one mismatch sample) | 7.4 | 2.1 | 4207 | 752 |
| offset, ss -40 C 1.71 V | 6.4 | 2.2 | 4206 | 777 |
| offset, ff 85 C 1.89 V | 6.6 | 2.0 | 4195 | 750 |
| droop (one mismatch sample) | 12.4 | 2.3 | 8668 | 803 |
| settle | 6.0 | 2.7 | 3436 | 1316 |
| startup | 57.0 | 39.1 | 7307 | 4013 |
| startup, ss -40 C 1.71 V | 52.8 | 35.4 | 7202 | 3912 |
| channel | 10.4 | 4.5 | 6716 | 2476 |
| hd3 (1 ns step after) | 11.0 | 7.9 | 7144 | 5697 |
| power | 6.0 | 2.9 | 3422 | 1298 |

About 0.8 s of each run is fixed, for loading and expanding the netlist and for the operating point.

### Figures before and after

The same points and seeds, with the pulse clock and with the event-driven clock and the larger steps (signoff sim, extracted amp_core).

| Figure | Point | Before | After | Limit |
|---|---|---|---|---|
| offset.offset_mv, 3 samples | ss -40 C 1.71 V | 0.0476, 0.0501, -0.0647 | 0.0475, 0.0501, -0.0648 | 1.0 mV |
| offset.offset_mv, 3 samples | ff 85 C 1.89 V | 0.0487, 0.0522, -0.0671 | 0.0485, 0.0522, -0.0671 | 1.0 mV |
| offset.offset_mv, 2 samples | tt -40 C 1.89 V | 0.04817, 0.05074 | 0.04801, 0.05077 | 1.0 mV |
| offset.offset_pre_mv, 3 samples | ss -40 C 1.71 V | -0.2829, -1.0339, -0.0492 | -0.2829, -1.0339, -0.0492 | reported |
| droop.droop_mv, 3 samples | ff 85 C 1.89 V | -0.000234, 0.0000481, 0.0000349 | -0.000234, 0.0000487, 0.0000349 | 1.0 mV |
| settle.settle_mv | ss 85 C 1.71 V | 0.0102 | 0.0111 | 5 mV |
| startup.cm_err_mv | ss -40 C 1.71 V | 47.85 | 48.21 | 100 mV |
| startup.cm_err_mv | ff -40 C 1.71 V | 8.13 | 8.24 | 100 mV |
| startup.first_hold_db | ss -40 C 1.71 V | 18.168 | 18.168 | 16.5 to 19.5 dB |
| channel.tone_db | ss -40 C 1.89 V | 18.237 | 18.232 | 16.5 to 19.5 dB |
| channel.null_mv | ss -40 C 1.89 V | -0.00027 | -0.00028 | 1.0 mV |
| hd3.hd3_dbc | tt | -69.09 | -69.09 | -45 dBc |
| power.power_mw | tt | 4.300 | 4.300 | 6 mW |

## Time step and tolerance

A floating node keeps its charge in ngspice only as well as the time step and the tolerances resolve the signals around it, so a held-offset figure can move with the step when nothing in the circuit does. The overload bench showed it first (design review, H1). A 0.3 V per side burst at 15 MHz, run on the bench's own settings (largest step 20 ns, reltol 1e-3), moved the held offset by 0.22 mV at ss -40 C 1.71 V, and a copy with that case alone moved C_IN's held difference by 0.36 mV. With a 2 ns step and reltol 1e-5 the same copy moved it by 0.0001 mV.

Every transient bench whose figure rests on C_IN or C_OUT now takes two parameters, step_cut (its largest step is divided by it) and rel_tol, and `make convergence` runs each one at its worst corner twice: with its own settings and with step_cut = 4 and rel_tol = 1e-5. A figure has converged when it moves by less than a tenth of its distance to its limit (the nearer of the two runs), and a held offset (offset, droop, null and the overload shifts) also by less than 0.05 mV input-referred. The table below is rewritten by each run of the target, failures included.

<!-- convergence begin -->
Written by `make convergence` (python3 -m measure.convergence) on e048989, extracted amp_core and the other blocks as schematics. Own settings against the largest step cut by four and reltol 1e-5. CPU s is the span of each bench's run folders, summed over its samples, with several runs sharing the machine.

| Bench | Point | Figure | Own settings | Step / 4, reltol 1e-5 | Move | Allowed | Converged | CPU s own | CPU s tight |
|---|---|---|---|---|---|---|---|---|---|
| offset | ff_temp_85.0_sample_1 | offset_mv | -0.155433 | -0.155451 | -1.8e-05 | 0.05 | yes | 29.7 | 76.1 |
| offset | ff_temp_85.0_sample_1 | offset_30_mv | -0.0405768 | -0.0405514 | +2.54e-05 | 0.05 | yes |  |  |
| offset | ff_temp_85.0_sample_2 | offset_mv | -0.061395 | -0.0612996 | +9.54e-05 | 0.05 | yes |  |  |
| offset | ff_temp_85.0_sample_2 | offset_30_mv | -0.0156793 | -0.0156696 | +9.7e-06 | 0.05 | yes |  |  |
| droop | ff_temp_85.0_sample_1 | droop_mv | -0.000176668 | -0.000176336 | +3.32e-07 | 0.05 | yes | 20.6 | 45.6 |
| droop | ff_temp_85.0_sample_2 | droop_mv | 7.01269e-05 | 7.0465e-05 | +3.38e-07 | 0.05 | yes |  |  |
| settle | ss_temp_-40.0_vdd_1.89 | settle_mv | 0.00473465 | 0.00481245 | +7.78e-05 | 0.5 | yes | 11.0 | 22.7 |
| settle | ss_temp_-40.0_vdd_1.89 | settle_30_mv | 0.00337971 | 0.00343087 | +5.12e-05 | 0.5 | yes |  |  |
| channel | ff_temp_-40.0_vdd_1.71 | tone_db | 17.743 | 17.7442 | +0.0012 | 0.124 | yes | 16.8 | 39.3 |
| channel | ff_temp_-40.0_vdd_1.71 | null_mv | 0.000402488 | 0.000401381 | -1.11e-06 | 0.05 | yes |  |  |
| channel | ff_temp_-40.0_vdd_1.71 | tone_30_db | 29.5635 | 29.5682 | +0.0047 | 0.106 | yes |  |  |
| channel | ff_temp_-40.0_vdd_1.71 | null_30_mv | -0.000112493 | -0.00011049 | +2e-06 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_mv | 0.00086275 | 0.000848048 | -1.47e-05 | 0.05 | yes | 367.1 | 381.8 |
| overload | ss_temp_-40.0_vdd_1.71 | cm_mv | 14.9118 | 14.9117 | -0.0001 | 8.51 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_1_mv | -0.000336123 | -0.000303205 | +3.29e-05 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_2_mv | 0.000325288 | 0.000360922 | +3.56e-05 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_3_mv | -0.000803364 | -0.000700137 | +0.000103 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_4_mv | 0.000796879 | 0.000723973 | -7.29e-05 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_burst_5_mv | 3.8116e-05 | 3.21121e-05 | -6e-06 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_burst_6_mv | 0.0007199 | 0.000848048 | +0.000128 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_1_30_mv | -0.000127475 | -0.00011697 | +1.05e-05 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_2_30_mv | 0.000125704 | 0.000123847 | -1.86e-06 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_3_30_mv | -0.00021792 | -0.00020855 | +9.37e-06 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_step_4_30_mv | 0.0001729 | 0.000147602 | -2.53e-05 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_burst_5_30_mv | 3.52615e-06 | 8.08717e-07 | -2.72e-06 | 0.05 | yes |  |  |
| overload | ss_temp_-40.0_vdd_1.71 | shift_burst_6_30_mv | 0.00086275 | 0.000693715 | -0.000169 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_mv | 0.00075407 | -0.000552311 | -0.00131 | 0.05 | yes | 298.8 | 312.5 |
| overload | ff_temp_85.0_vdd_1.71 | cm_mv | 8.99152 | 8.99195 | +0.00043 | 9.1 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_1_mv | -0.000443738 | -0.000433597 | +1.01e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_2_mv | 0.000413551 | 0.00042714 | +1.36e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_3_mv | -0.000571722 | -0.000552311 | +1.94e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_4_mv | 0.000537085 | 0.000507384 | -2.97e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_burst_5_mv | -6.83577e-05 | -7.62697e-05 | -7.91e-06 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_burst_6_mv | 0.00075407 | 0.000415155 | -0.000339 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_1_30_mv | -0.000285524 | -0.000286348 | -8.24e-07 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_2_30_mv | 0.000264577 | 0.000273029 | +8.45e-06 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_3_30_mv | -0.000305955 | -0.000288434 | +1.75e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_step_4_30_mv | 0.000224266 | 0.000225673 | +1.41e-06 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_burst_5_30_mv | -1.35547e-05 | -3.1923e-05 | -1.84e-05 | 0.05 | yes |  |  |
| overload | ff_temp_85.0_vdd_1.71 | shift_burst_6_30_mv | 0.000291402 | 0.000231283 | -6.01e-05 | 0.05 | yes |  |  |
| cm_step | ss_temp_-40.0_vdd_1.71 | cm_err_mv | 37.6507 | 37.5388 | -0.112 | 6.23 | yes | 96.4 | 244.6 |
| cm_step | ss_temp_-40.0_vdd_1.71 | settle_mv | 0.000158101 | 0.000156061 | -2.04e-06 | 0.5 | yes |  |  |
| cm_step | ss_temp_-40.0_vdd_1.71 | gain_db | 18.1544 | 18.1542 | -0.0002 | 0.135 | yes |  |  |
| startup | ss_temp_-40.0_vdd_1.71 | cm_err_mv | 40.9894 | 40.6812 | -0.308 | 5.9 | yes | 57.9 | 173.6 |
| startup | ss_temp_-40.0_vdd_1.71 | first_hold_db | 18.1368 | 18.139 | +0.0022 | 0.136 | yes |  |  |
| hd3 | tt | hd3_dbc | -67.8548 | -67.8423 | +0.0125 | 2.28 | yes | 40.6 | 119.4 |
| hd3 | tt | hd3_30_dbc | -74.0832 | -74.0947 | -0.0115 | 2.91 | yes |  |  |

Result: 47 of 47 figures converged.
<!-- convergence end -->

### The overload bench in one chirp

The 20 MHz burst of 0.3 V per side was first added as a sixth channel beside the other five in the bench's one transient. That run took 312 s of CPU at ss -40 C 1.71 V, against 45 s for the five channels before, because the burst held every channel's time step near 0.6 ns for 3 us. Its held offset moved by -0.047 mV on the bench's settings and by +0.0003 mV with a quarter of the step and reltol 1e-5, which took 1170 s.

A copy with the 20 MHz channel alone showed where the error comes from (ngspice on the run folder's deck, ss -40 C 1.71 V, extracted amp_core):

| Settings | Shift of the held offset | CPU s | Time points |
|---|---|---|---|
| largest step 20 ns, reltol 1e-3 | -0.0561 mV | 21.2 | 5584 |
| largest step 5 ns, reltol 1e-3 | -0.0578 mV | 19.5 | 6189 |
| 20 ns, reltol 1e-3, Gear | +0.0128 mV | 25.7 | 7765 |
| 20 ns, reltol 1e-4 | -0.0105 mV | 38.3 | 12340 |
| 20 ns, reltol 1e-5 | -0.0026 mV | 68.4 | 25661 |
| 5 ns, reltol 1e-5 | -0.0030 mV | 69.8 | 26164 |

The truncation error already holds the step near 0.6 ns through the burst, so a smaller largest step changes nothing, and the error comes from the tolerance. The tolerance can't be tightened for the burst alone: an `option reltol` given between `stop` and `resume` does not take effect in the resumed analysis (a test deck with an RC and a sine). The bench therefore runs one channel through one chirp in which the six overloads follow each other 4.5 us apart. Each overload's windows end before the next one starts, which the measurement checks, and one gain step after the last serves all six. Each shift is a few microvolts, so every overload still starts from a nulled hold, and a chirp with six overloads is nearer to what a radar sees than six chirps with one each. On one core of this machine, at tt -40 C 1.89 V with three other runs beside it, the five channels of the bench before took 85.5 s and the one channel at reltol 1e-4 took 73.1 s.

**reltol 1e-4 was not enough at every point.** At reltol 1e-4 the bench read -0.0052 mV for the 20 MHz shift at ss -40 C 1.71 V, against -0.0019 mV with a quarter of the step and reltol 1e-5, and the first clean-clone CI run with the new bench (52613bb, which failed only because its copy of the lock was out of date) met both rows at every point. But there the 20 MHz shift reached +0.098 mV at ff 85 C 1.71 V and -0.071 mV at tt -40 C 1.71 V, and a quarter of the step with reltol 1e-5 gave -0.0001 and -0.00003 mV at those points, so neither had converged. The run folder's deck at ff 85 C 1.71 V, rerun with ngspice alone, seven runs at a time:

| Settings | 20 MHz shift | CPU s |
|---|---|---|
| reltol 1e-3 | +0.404 mV | 29.9 |
| reltol 1e-3, Gear | -0.198 mV | 26.5 |
| reltol 1e-4 | +0.098 mV | 56.4 |
| reltol 1e-4, trtol 1 or 70 | +0.098 mV | 54.7 |
| reltol 1e-4, chgtol 1e-17 | +0.029 mV | 107.2 |
| reltol 1e-4, Gear | -0.0087 mV | 74.9 |
| reltol 1e-5 | -0.0003 mV | 104.1 |
| reltol 1e-5, largest step 5 ns | -0.0001 mV | |

Gear at reltol 1e-4 read +0.020 mV at tt -40 C 1.71 V and +0.024 mV at ss -40 C 1.71 V, where the tight runs read 0.000 and -0.002 mV, so it would pass the convergence test by half its allowance and still carry most of its figure as error. The bench runs at reltol 1e-5 with trapezoidal integration.

### Held node above the rail in the 20 MHz burst

In each cycle of the 20 MHz burst the held node passes vdd + 0.1 V for about 14 ns before the limiter pulls the OTA output back, about as long as it takes as a step starts (8 ns). In all it spends 842 ns of the 3 us above vdd + 0.1 V, peaking 0.34 V above vdd (held_above_burst_6_ns and held_margin_mv of the overload bench, ss -40 C 1.71 V, reltol 1e-4; 842 ns again with a quarter of the step and reltol 1e-5). That is the longest over the twelve points, and at ff 85 C 1.89 V it is 4.7 ns (whole run of 110ecfd). The steps and the 2 MHz burst spend about 8 ns there, and only as they start. S_OUT's high-Vt PMOS stays below its threshold, and the held offset moves by a few microvolts, so the limiter was left as it is.

### Failures met

**The rail start could not run at a tighter tolerance.** The startup bench started its third channel with four common-mode nodes at vdd through an initial condition, while that channel's supply began its ramp at 0 V. The nodes then sat 1.7 V above n-wells at 0 V, and at reltol 1e-4 or 1e-5 ngspice stopped 10 ps into the run with "timestep too small", also with Gear integration, with itl4 = 100 and with a 0.1 ns print step. Switches now hold the nodes at the ramping supply until 0.1 us after the ramp ends, and then let go, so the loops pull them from the full rail once the bias is up. The row's figure moved from 64.18 to 64.29 mV (ss -40 C 1.71 V, the fast ramp), and the rail start's own outputs from -15.75 to -15.69 mV against vdd/2.

**Two time points printed alike.** At a largest step of 0.25 ns the hd3 bench ended with two time points less than a femtosecond apart, which ten digits print alike, and its post refused the waveform. The bench writes fifteen digits.

## The 30 dB mode

The gain step is taken in the OTA's feedback. Each R2 is four sections of 3.9 kohm, each made of four units (two series pairs in parallel) with 0.6 pF of C2 across it, so R2 C2 is the same in both modes. In the 18 dB mode an LVT switch from the first section's far end to the summing node shorts sections two to four. The Miller capacitor is split into a fixed 0.16 pF and a 0.44 pF part that only the 18 dB mode connects, and in the 30 dB mode both plates of that part leave their nodes and are tied to vss. The OTA's CMFB pair gets a 67 kohm section in series with its 20 kohm degeneration, and the transconductor's CM sense quad a 141 kohm section in series with its 34 kohm, each shorted in the 18 dB mode. A clamp keeps the transconductor's CM loop from winding up. gain_hi comes in through a kit buffer, and local inverters in each block drive the switches. The transconductor takes gain_hi as well, a port that the plan did not give it, for the reason in the failures below.

### Mode switch on-resistance

The R2 switch is nfet_01v8_lvt 200/0.15 (20 fingers) with its body on the summing node, in an isolated p-well inside a deep n-well at vdd. On-resistance from the channel's operating point in the 18 dB mode (schematic):

| Corner | -40 C 1.71 V | -40 C 1.89 V | 85 C 1.71 V | 85 C 1.89 V |
|---|---|---|---|---|
| tt | 15.4 ohm | 8.9 ohm | 19.3 ohm | 13.1 ohm |
| ss | 22.9 ohm | 11.6 ohm | 24.9 ohm | 15.9 ohm |
| ff | 10.8 ohm | 7.0 ohm | 15.0 ohm | 10.8 ohm |

The summing nodes sit at 0.913 V at 1.71 V and 1.009 V at 1.89 V. The Miller switches read 85 to 459 ohm in series with the 1 kohm zero resistor, and the CMFB degeneration switch 122 to 294 ohm against 20 kohm. The gain step sits about 0.25 dB under the ideal 12.04 dB, because the 30 dB mode's loop gain is lower and the switch adds to R2 in the 18 dB mode.

### Failures met

**R2 switch at 145 to 2300 ohm.** With its body on vss the switch had body effect of 0.9 to 1.0 V at the summing node, and at ss -40 C 1.71 V even 100/0.15 gave 190 ohm. Its body now sits on its source, the summing node, in an isolated p-well, and it is 200/0.15. Its 0.18 pF of gate on each summing node costs about 4 degrees of the transconductor CM loop's margin in the 18 dB mode (56.6 against 61.7 degrees at ss -40 C 1.89 V).

**Differential margin of 41 degrees in the 18 dB mode.** The first Miller switches were standard-threshold 4/0.15 and 8/0.15 devices, and at tt -40 C 1.71 V their kilohms left the switched capacitor all but absent at the crossover. LVT transmission gates of 16/0.15 and 32/0.35 give 98 degrees there.

**Bandwidth against margin in the 30 dB mode.** A fixed Miller part of 0.18 pF gave 28.5 MHz and 75.3 degrees, and 0.14 pF gave 30.4 MHz and 62.2 degrees (each at its worst point). 0.16 pF was taken. A larger C2 to offset the switch's capacitance on the summing node only cost bandwidth (1.2 MHz for 17.8 um), so C2 stays at 0.6 pF.

**Transconductor CM loop at 27 degrees in the 30 dB mode.** The summing nodes' common-mode impedance is R2, because R_L goes to the actuator's drain. Four times R2 raised that loop's gain by 7.4 dB and pulled a pole at the summing node down to about 6 MHz, and the loop fell to 27.1 degrees at ss -40 C 1.89 V, while the OTA's own loops held. Nothing in the OTA fixes this. The plan's finding E1 had covered the OTA's CMFB only. A 116 kohm section in series with the CM sense quad's 34 kohm degeneration, shorted in the 18 dB mode, gave 52.8 degrees at the worst of the twelve points. Keeping the full gm in the sample state is no way out, because that state reads the same 27 degrees.

**A source common-mode step took the whole reset in the 30 dB mode.** With the 150 kohm degeneration, a +1.2 V step 0.2 us before a reset left the output common mode 131 mV from vdd/2 at ss -40 C 1.71 V (cm_step bench, limit 100 mV), against 12 mV in the 18 dB mode. The step drives the summing nodes to 0.28 V and winds the loop's integrating node ctop from 0.497 V down to 4 mV. Once S_IN has restored the gates, sp sits near 1.3 V, XMC1 and XMC2 run out of drain headroom under cmmir, and the quad returns only about 3 uA into the 4 pF, so ctop came back only after S_OUT had opened, and the OTA's common-mode fall landed on the held driver gates. Less degeneration traded one row for the other:

| Total degeneration | stability_gm_cm_30, worst | cm_step_cm at ss -40 C 1.71 V |
|---|---|---|
| 70 kohm | 38.1 deg | 28.6 mV |
| 90 kohm | 42.7 deg | 53.6 mV |
| 110 kohm | 46.6 deg | 121 mV |
| 150 kohm | 52.8 deg | 131 mV |

A resistor of 5, 10 or 20 kohm in series with the loop's capacitor in the 30 dB mode, with 70 kohm, made it worse (41.5, 34.0 and 29.6 degrees), because the zero raises the crossover. The fix is an anti-windup clamp. XMA1, a 1/260 copy of XMT on the same gate, compares XMT's current with a 15 uA sink, and once XMT carries 2.3 (ff 85 C) to 4 times (ss -40 C) its normal current, the node between them rises and an LVT follower sources into ctop. ctop now bottoms at about 0.31 V and is back about 0.1 us before S_OUT opens. In normal operation the follower carries at most 1.4e-18 A at any of the twelve points in either mode, so it moves neither the operating point nor the noise. A gate level taken from a replica voltage was tried first and leaked about 1 uA into ctop, which moved sp by 45 mV. With windup gone, the section went up to 141 kohm (175 kohm in all): 55.95 degrees at the worst point against 32.5 mV of common-mode error (200 kohm gave 58.6 degrees and 45.6 mV, with the recovery ending just as S_OUT opens).

**The differential break found no device.** The stability bench broke the differential loop at every terminal on op of a device reaching sp, and with R2 in sections no device does. The rule now takes every terminal on op of a device that reaches the R2 chain or sp, which covers the first section's units, its C2 and any extracted coupling, in the schematic and in the flat extraction.

**The extraction renamed the R2 joints.** The break rule reads the joints of the series pairs by name (r2p1a and so on), and Magic named unlabelled joints net_... The layout labels every joint on met1, and LVS still matches.

**op shorted to r2p1 in LVS.** The 1.0 um met2 lane from C_OUT to the OTA's op pin crossed the switch's drain vias, which sit 1.58 um apart. The switches moved outside the op and on lanes, so they sit at the outer ends of the R2 row, next to the first section, not beside the units on the summing node.

**via1 cuts 0.145 um wide.** Off-grid cut centres rounded unevenly, which both DRC decks flagged. Cut centres now snap to 0.01 um.

**Gate contacts alternated on multi-finger 0.15 um NMOS.** Magic's generator puts them top and bottom in turn, which the wiring could not reach. Every 0.15 um NMOS is drawn as single-finger units.

**The second chirp of a bench tested nothing.** A first two-reset bench repeated the first chirp's DC or common-mode step before the second reset, but C_IN still held the first sample, so the gates saw no step (cm_step's vgb slew read zero in the 30 dB chirp). The second chirp now steps from the held state: the DC goes from +10 to -10 mV, and in cm_step each channel steps back to where it started, so all four steps reach both modes.

**The channel bench's tight run gave no figure.** At a quarter of its step, two time points of its mode record printed alike in ten digits, and the measurement refused the record as not increasing (first `make convergence` of 45a2fa0). The bench writes fifteen digits, as the hd3 bench already did.

**The first whole run took 31.3 minutes and 202 CPU-minutes.** The larger extracted core, the second mode in most benches and a fault aimed at the doubled ac bench all grew it, and the model bench failed, because its own transconductor instance lacked the new gain_hi port. KLU, the fault aimed at the beat tone row and the port paid for it (CPU time of a whole run, below).

**R2 noise read zero.** The noise bench's R2 group matched one device name, which sections broke. It reads 1.28 nV/rtHz in the 18 dB mode and 0.64 in the 30 dB mode (tt 27 C).

**The model bench found no tone lines.** Icarus pads `%s` to the longer string's width, so the lines came out as "   tone". They are printed with `%0s`.

### Sequencer and model

gain_sel has its own two-flop synchroniser, and gain_hi loads it on the clock on which phi1a rises. The flow's constraints treat gain_sel as asynchronous like chirp_rst, and the synchroniser's first flop joins the endpoints left unconstrained. The testbench gives the model a 3.8 mV chain offset, so a mode change in the hold would show far above 1 mV, and it covers a change in the chirp, in the reset, in the release, one clock either side of the setup time, with rst_n low and at every reset for six chirps. Each window is nulled within 0.0004 mV input-referred, at 18.09 and 29.93 dB (7857 checks, no failure). The routed sequencer has no routing violation, with 13.40 and 14.97 ns of setup slack and 0.870 and 0.108 ns of hold slack at the slow and fast corners (whole run of 45a2fa0).

The model takes the mode, with gain and poles for each from block runs in that mode. Against the transistors with the extracted core, bw_err_pct and bw_err_30_pct were -1.47 and +0.61 % at tt, -1.79 and +1.34 % at ss, and -1.92 and -0.30 % at ff, and the model's gain agreed within 0.006 dB in both modes (whole run of 45a2fa0). `make frame` now changes the mode mid-chirp every fourth chirp, and a chirp whose record leaves its selected mode fails.

### Layout

R2 and C2 left the OTA cell for a block of their own between C_OUT's buses and the OTA. It holds one row of 36 resistor units (32 and 4 dummies), the P and N series pairs interleaved and mirror-symmetric, two rows of six C2 units with a dummy column at each end (P1 N2 P2 N1 over N3 P4 N4 P3, both centroids on the axis), the mode switches at the row's ends, and a row with the switched Miller capacitors, their gates and ties, the inverters and the CMFB degeneration section. The cell grew from 384.4 x 447.3 to 384.4 x 563.2 um. The dp and dn spines to the limiters are about 116 um longer. Extraction puts 205 fF of wiring on each summing node (60 fF of it the isolated p-well against its deep n-well) and 392 fF on each OTA output.

## Crossed corners

The short benches (ac, noise, stability, settle, cm_kick and startup) ran outside CI at four crossings that the locked corners leave out: slow transistors with low resistors and capacitors (ss_low_rc, 1.71 V, -40 C), fast transistors with high ones (ff_high_rc, 1.89 V, 85 C), and the skewed processes sf and fs (1.8 V, 27 C), each at both supply and temperature ends, in both modes (`make crossed` on 45a2fa0, extracted amp_core, 96 runs, 44.7 CPU-minutes on two cores). Every row held in both modes. The least margins:

| Row | Worst | Where | Limit |
|---|---|---|---|
| gain_step | 11.71 dB | fs 85 C 1.71 V | 11.5 to 12.5 dB |
| bandwidth, bandwidth_30 | 33.9, 30.8 MHz | ff_high_rc 85 C 1.71 V | 20 MHz |
| noise, noise_30 | 8.68, 8.27 nV/rtHz | ff_high_rc 85 C 1.71 V | 10 nV/rtHz |
| stability_ota_cm, stability_ota_cm_30 | 57.9, 58.0 deg | ss_low_rc 85 C | 45 deg |
| stability_gm_cm, stability_gm_cm_30 | 55.0 deg (ff_high_rc -40 C 1.89 V), 52.8 deg (sf -40 C 1.71 V) | | 45 deg |
| stability_ota_30 | 72.7 deg | fs -40 C 1.89 V | 60 deg |
| startup | 69.6 mV | ff_high_rc -40 C 1.71 V | 100 mV |
| cm_kick_settle, cm_kick_ringing | 0.239 us, 0.026 mV | ss_low_rc 85 C 1.71 V, fs 85 C 1.89 V | 1 us, 0.05 mV |

The headroom bench at 1.71 V and both temperature ends (schematic) now lists the mode switches, the Miller transmission gates, the local inverters and the transconductor's clamp sink below 100 mV of vds minus vdsat, all of which work in triode or are off by design. Of the devices that carry signal, the least margins were the transconductor's CM sense pair XMC1 and XMC2 with 34 mV and the bias block's XME1 with 42 mV at sf -40 C, and the vgb buffer's XA8 with 40 to 58 mV at sf 85 C, ff_high_rc 85 C and fs 85 C. The output limiters' mirror devices XMLUP and XMLUN sit at -89 to 57 mV while the limiter is idle, which it is in normal operation. No row depends on that budget, so nothing was changed.

## Open points

The 30 dB mode lifts the held nodes further in an overload, because the same input drives the OTA four times harder. In the whole run of 45a2fa0 a held node passed vdd by up to 435 mV (held_margin_mv, ss -40 C 1.71 V, against 339 mV in the 18 dB mode's run of 110ecfd), and in the 20 MHz burst it spent up to 809 ns of the 3 us more than 0.1 V above vdd in the 18 dB mode and 785 ns in the 30 dB mode. The held offset still moved by 0.009 mV at most in either mode, so no row sees it, and the limiter was not changed.

While an overload starts, and in each cycle of a burst, a held node still passes vdd before its limiter takes over, by 130 to 339 mV over the twelve points (held_margin_mv of the overload bench in the whole run of 110ecfd, the most at ss -40 C 1.71 V). In the 20 MHz burst this adds up to between 4.7 ns (ff 85 C 1.89 V) and 842 ns (ss -40 C 1.71 V) of the 3 us more than 0.1 V above vdd (held_above_burst_6_ns). S_OUT stays below its threshold through it and the held offset moves by 0.009 mV at most, so no row sees it. A faster comparator was not tried.

A reset of 0.3 us after a common-mode step of 300 mV was the one point of the reset-length grid that missed 1.0 mV before the common-mode work (1.42 mV at 3 sigma of 30, ss -40 C 1.71 V). `make characterise` on the present netlists gives 0.79 mV there and 0.33 to 0.37 mV at the other eight points, so the whole grid now meets the limit, with the short reset after the largest step still the weakest point.

The OTA's CMFB phase still rises by 4.2 degrees near 250 kHz before it falls (ff -40 C 1.89 V, schematic), which is the bias ripple that passes the 100 kohm tail filter.

The start-up common-mode error grew from 47.8 to 64.2 mV with the stiffer bias (ss -40 C 1.71 V, fast ramp, driver output, against 100 mV). The transconductor's common mode now settles before the first reset, but the OTA's is still about 46 mV off when S_OUT opens, because its tail filter (XRF, XCF) is still charging 1.5 us after the 1 us ramp.

In the slow start the common-mode loops ring between about 1.1 and 1.2 V of the rising supply and die out as it rises (Bench time, above). No row sees it, and it costs the startup bench about half its time steps.

## CPU time of a whole run

Runs and seconds per run of every bench, from the run folders of the clean-clone CI runs of 110ecfd and of 45a2fa0 on 8 cores (`python3 -m measure.cputime build/signoff/frame_null build/signoff/amp_core`, which takes each run's span from its first file to its last). Each ngspice run has one thread, so a run's span is its CPU time, a little high where runs shared a core. Both runs were made on this machine. 45a2fa0 runs both modes in every bench that the 30 dB mode changes, and every deck but the two noise benches uses KLU in place of ngspice's default sparse solver.

| Bench | Runs | CPU s a run, 110ecfd | CPU min, 110ecfd | CPU s a run, 45a2fa0 | CPU min, 45a2fa0 |
|---|---|---|---|---|---|
| overload | 12 | 118.5 | 23.5 | 250.5 (both modes) | 49.6 |
| cm_step | 12 | 37.7 | 7.9 | 106.4 (both modes) | 19.2 |
| offset | 180 | 3.3 | 10.4 | 5.6 (two resets) | 17.2 |
| ac | 12 | 27.4 | 4.7 | 57.2 (both modes) | 10.4 |
| startup | 12 | 25.6 | 5.1 | 37.4 | 7.6 |
| stability | 12 | 10.5 | 2.1 | 32.9 (both modes) | 6.7 |
| cm_kick | 12 | 12.4 | 2.5 | 32.0 (both modes) | 6.3 |
| channel | 13 | 5.3 | 1.2 | 16.3 (two resets) | 3.6 |
| droop | 30 | 3.0 | 1.5 | 4.4 | 2.2 |
| settle | 12 | 3.8 | 0.8 | 8.5 (two resets) | 1.7 |
| noise | 12 | 1.5 | 0.3 | 3.9 (both modes) | 0.8 |
| power, hd3 | 1 each | 3.8, 9.8 | 0.2 | 5.5, 31.0 | 0.6 |
| model | 3 | 12.2 | 0.6 | 25.2 (both modes) | 1.3 |
| sequencer | 1 | 2.1 | 0.0 | 6.0 | 0.1 |
| flow | 1 | 103 | 1.7 | 86.6 | 1.4 |
| faults: R_S unit count, CM compensation, two sequencer faults | 12 (ac), 12, 1 | 12.2, 13.0, 2.4 | 5.0 | 9.7 (channel at tt, 1 run), 28.6, 4.8 and 4.5 | 5.9 |
| amp_core: core_loop and its layout fault | 12 and 1 | 11.1 | 2.5 | 25.7 (both modes), 9.7 | 5.7 |
| whole CI | | | 67.9 (measured) | | 136.2 (measured) |

The whole `.ci/run` of 45a2fa0 took 20.8 minutes of wall time and 136.2 CPU-minutes (132.0 user and 4.2 system, pytest and the layout build included), against the 30 minutes and 170 CPU-minutes it may take on 8 cores. A 2-core machine needs about 70 minutes for the simulations. The first clean-clone run of the 30 dB mode (3e58cab) took 31.3 minutes and 202 CPU-minutes, over both bounds. Three things grew. The extracted core is larger (205 transistors and 698 wiring capacitors against 134 and 462), which alone makes an unchanged bench about a third slower (droop at ff 85 C: 3.9 s against 5.2 s a run, side by side). Most benches run two modes. And the transconductor fault, aimed at the gain row, reran the doubled ac bench at all twelve points (10.9 CPU-minutes). Two changes paid for it without touching a row's points or samples. KLU cut the transient benches by a fifth to a quarter (cm_step 154 to 121 s, startup 76 to 56 s at ss -40 C 1.71 V, alone), and every figure of the benches at that point agreed with the sparse solver's within 0.1 %. The noise benches keep the sparse solver, because KLU breaks .noise. The R_S fault is now aimed at the beat tone row, which runs the channel bench once at tt and fails at 12.66 dB.

Earlier machines and revisions: b5edd2c's run took 44.4 CPU-minutes on a faster machine (the cm_step bench of c554066 took 58.1 s at tt -40 C 1.89 V here against 28.5 s there). On 110ecfd the overload bench moved to one channel at reltol 1e-5 (118.5 s a run), which paid for the sixth overload and part of the tighter tolerance.
