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

## Crossed corners

The short benches (ac, noise, stability, settle, cm_kick and startup) ran outside CI at four crossings that the locked corners leave out: slow transistors with low resistors and capacitors (ss_low_rc, 1.71 V, -40 C), fast transistors with high ones (ff_high_rc, 1.89 V, 85 C), and the skewed processes sf and fs (1.8 V, 27 C), each at both supply and temperature ends (`make crossed`, 64 runs, 25 min of wall time on two cores). Every row held. The least margins were a start-up common-mode error of 80.9 mV at ff_high_rc -40 C 1.71 V (limit 100 mV), a bandwidth of 32.9 MHz and a noise of 8.67 nV/rtHz at ff_high_rc 85 C 1.71 V, a CMFB margin of 55.0 degrees at ss_low_rc -40 C 1.71 V, and a transconductor CM margin of 57.7 degrees at ff_high_rc -40 C 1.89 V. The headroom bench at 1.71 V and both temperature ends (schematic) found every device that must saturate in saturation, but below the plan's 100 mV budget in a few places: the transconductor CM loop's XMC3 and XMC4 with 52 mV and XMC1 and XMC2 with 99 mV at sf -40 C, XMT with 56 mV at ss_low_rc 85 C, the bias block's XME1 with 84 mV at sf -40 C, and its XME5 with 92 to 96 mV at fs and at ss_low_rc 85 C. No row depends on that budget, so nothing was changed.

## Open points

A reset that starts with the gates far from vgb (a common-mode step of several hundred mV at the mixer between chirps) saturates the OTA and is not finished in 0.6 us. During such a sample vref, which has 2.4 pF and a slow error amplifier, is dragged by the OTA outputs through C_OUT and R_B. The offset bench takes a common-mode step and a shorter reset as parameters (cm_step, reset_length). A 0.3 us reset after a 300 mV step gave 1.16 mV at 3 sigma of 30 at ss -40 C on the schematic, beyond the 1.0 mV of the nominal case, and neither is a case of the specification. On the extracted core `make characterise` gives 1.42 mV for that case (sigma 0.43 mV against 0.12 mV nominal, the largest sample -0.98 mV) and 0.375 to 0.388 mV at the other eight points of 0.3, 0.45 and 0.6 us by 0, 150 and 300 mV, so a 0.45 us reset recovers in full. The datasheet records the miss and advises 0.45 us or more where the mixer's common mode can step by more than 150 mV.

The OTA's CMFB phase still rises by 4.2 degrees near 250 kHz before it falls (ff -40 C 1.89 V, schematic), which is the bias ripple that passes the 100 kohm tail filter.

On the extracted core the fast start's driver output common mode is 47.8 mV low 3 us after the reset at ss -40 C 1.71 V and still recovering, against 14 mV on the schematic. The row's limit is 100 mV.

## CPU time of one typical run

Measured at tt -40 C 1.89 V on the extracted amp_core, one ngspice thread a run, from the run folders of a whole run (nine runs at once on eight cores, so the figures are somewhat high). The stability figure is a `signoff sim` of that bench less the 11 s that signoff takes around a run.

| Bench | CPU s |
|---|---|
| ac (pinned .ac and a sampled transient) | 16 |
| noise | 3 |
| settle | 11 |
| offset (one mismatch sample) | 13 |
| droop (100 us of hold) | 21 |
| power | 10 |
| hd3 | 22 |
| channel | 22 |
| stability (three loops, two states) | 16 |
| cm_kick (sixteen kicks, two states) | 15 |
| startup (three starts in one run) | 108 |
| model (block runs, Icarus, the channel's .ac), one corner | 22 to 33 |
| sequencer (both testbenches in Icarus) | 6 |
| flow (the stock OpenROAD flow and OpenSTA at two corners) | 143 to 155 |

The extracted core roughly doubles each run against the schematic, because it holds 304 devices (the split fingers and the dummies among them) and 400 wiring capacitors. The startup bench is now far past the plan's 40 s budget, and the offset row's 210 runs take the largest share of a whole run.
