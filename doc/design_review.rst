FRAME-NULL design review
========================

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked concrete cases by hand. A second review of the plan and the specification followed. Each finding is kept here with the run that now covers it. Figures are from the whole sign-off run of the frame_null configuration on the schematic (the run that `make test` makes), unless a run is named beside them. A part that comes later is marked "not built yet".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - In the hold the floating nodes have no DC path, so gmin and junction leakage set the operating point of an .ac, .noise or loop run, and the driver gates land far from vref.
     - serious
     - Every hold-state .ac, .noise and loop deck ties gp and gn to vgb and dp and dn to vref through noiseless bench resistors, prints the floating nodes and fails beyond 5 mV. The ties are 100 Mohm, not 1 Gohm, because the leakage of the widened S_IN pulled the gates 6.7 mV at ss 85 C through 1 Gohm.
     - ac, noise and stability benches print float_*_mv at every corner and both temperatures (at most 0.67 mV, ss 85 C). The ac bench runs a second, untied channel through a real sample and compares its 1 MHz gain with the pinned .ac gain (gain_gap_db). The gap is 0.0097 dB at ss -40 C and 0.0015 dB at ff 85 C, and at most 0.015 dB over the six points. The comparison found a real fault first (0.36 dB at tt, a soft vgb), now fixed.
   * - R2
     - The output common mode is pinned by vref, so a latched CMFB or a dead transconductor CM loop passes a start-up row built on the output alone.
     - serious
     - The startup figure is the worst of three common-mode errors (summing nodes and OTA outputs against vcm1, driver outputs against vdd/2), after a fast and a slow ramp from 0 V and a fast ramp with both CM loops started at the top rail (by .ic at first; since the review of the overload and common-mode repairs, H1, switches hold them at the ramping supply until 0.1 us after the ramp), each followed by rst_n's release and one reset.
     - startup bench: cm_err_mv 9.2 to 19.8 mV over the corners, against 100 mV. The bench also fails unless a tone in each first hold has a gain of 16.5 to 19.5 dB (18.29 to 18.55 dB), which the project's own row startup_gain records.
   * - R3
     - With x = gm R_S free to move, the gain spread past 16.5 dB at ff 85 C.
     - serious
     - vgb comes from a constant-gm core whose degenerated device is a 1/19 copy of one transconductor side, and R_S is 19 copies of the R2 unit. x is 1.34 to 1.40 over the corners.
     - ac bench at the six corner and temperature points: 18.31 to 18.56 dB, a spread of 0.25 dB, inside 18 plus or minus 1.0 dB.
   * - R4
     - The noise budget left out the kit's flicker noise and understated R1 and R2.
     - serious
     - Transimpedance OTA with no R1, input devices sized from a .noise sweep, C_IN of 20 pF per side.
     - noise bench, every corner and both temperatures, with contributions by device group (noise_input_nv, noise_rs_nv, noise_rl_nv, noise_r2_nv, noise_ota_nv and others): 6.3 to 8.3 nV/rtHz against 10. The input devices give 4.7 nV/rtHz at tt -40 C, more than the plan's 3.2, because the kit's thermal noise is higher than assumed.
   * - R5
     - Standard-threshold followers need vref near the supply at ss -40 C 1.71 V.
     - serious
     - nfet_01v8_lvt followers with each body on its source, W = 160 at 200 uA.
     - headroom bench (make headroom), an .op at ss -40 C 1.71 V: vdd minus vref is 254 mV against 150, and every device meant to saturate has 100.9 mV or more of vds minus vdsat (the vref error amplifier's tail is the least). The vgb buffer's tail had 94 mV until it took a bias at a quarter of the unit density.
   * - R6
     - Stability was probed in the hold state alone.
     - minor
     - R_B isolates C_OUT in the sample. Every loop is probed in both states and the worse margin is printed.
     - stability bench: differential 87.7 to 94.6 degrees, OTA CMFB 48.9 to 63.0, transconductor CM 47.6 to 73.6, the worse state at each point.
   * - R7
     - The sample freezes the chain's wideband noise and any tone present.
     - minor
     - R_B C_OUT of about 35 ns. The channel bench keeps its tone off through the reset. The datasheet will state that the reset interval must be quiet.
     - channel bench (tone_db, null_mv). The sampled noise is an estimate, not simulated, because ngspice's devices are silent in a transient. The datasheet states that the input must be quiet from the start of chirp_rst until S_OUT opens, 0.10 to 0.12 us after chirp_rst falls, and gives the model's figures for a tone that starts earlier.
   * - R8
     - valid rose before the settling point that a row guarantees.
     - minor
     - phi1 falls three clocks after phi1a, valid 16 clocks after phi2. The synchroniser adds one clock, so valid comes 1.042 to 1.061 us after the reset starts.
     - sequencer bench (row logic_bench): at every clock edge phi1 falls exactly 3 clocks after phi1a, phi2 rises 1 clock after phi1 and valid 16 clocks after phi2, in ten cases, with 0 failed checks. A d_cosim smoke run measured both clock phases.
   * - R9
     - The CI budget left out planted faults.
     - minor
     - Circuit faults are to be aimed at short benches, and each bench's CPU time is recorded in the design notes.
     - Four planted faults, each aimed at a short bench: the transconductor's CM compensation left out (stability), R_S of 9 units in place of 19 (ac, gain row), one C_IN column wired to the wrong side (amp_core LVS) and phi1 released one clock late (sequencer bench). A start-up fault was run by hand (see C1).
   * - R10
     - The source pole was misstated.
     - minor
     - The pole table carries about 250 MHz.
     - ac bench bandwidth, 36.9 to 61.7 MHz over the corners on the schematic. The model bench fits the source pole at 154 to 157 MHz on the extracted blocks, lower than either figure, and the model's bandwidth agrees with the transistors within -1.9 to -1.1 % (row model_agreement).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - A constant-gm core that never starts leaves vgb below threshold and the channel without gain, while all three common-mode errors stay within a few mV, so the start-up row passes.
     - serious
     - The startup bench applies a 2 MHz tone in the first hold after each start and fails unless its gain is 16.5 to 19.5 dB. The common-mode figure is unchanged.
     - The case held. With the start path of the core cut in a copy of the bias block, the startup bench at tt gave common-mode errors of 9.4 mV and below, which the 100 mV row would pass, and a first-hold gain of -33.7 dB, which now fails the bench. With the start path in place the bench gives 18.4 dB.

Review of the landed channel
----------------------------

A third review read the landed netlists, benches and waveforms and ran short benches on the schematic. Figures in the last column are from the whole sign-off run of the frame_null configuration on the extracted amp_core with the other blocks as schematics, unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - The OTA's common-mode loop was only conditionally stable. At ff -40 C in the hold its loop gain rose through +180 degrees at 5.6 MHz, and with the CMFB gates frozen the output common mode oscillated rail to rail near 6 MHz.
     - serious
     - The positive path ran from the outputs through the gate-drain capacitance of XM7 and XM8 into nbias, through the bias block to pbias, and through XMB1 and XM0 into the tail. XMB1's gate now takes pbias through a 100 kohm, 4 pF filter (XRF, XCF), and nlow has 4 pF (XCN). The transconductor's CM sense tail is 5 uA (XMC7), to keep that loop's margin. The CMFB phase still rises by 4.2 degrees near 250 kHz before it falls. A slower filter removes it only with a start-up aid for the tail bias.
     - stability bench: CMFB 53.2 degrees, transconductor CM 58.4, differential 92.2. With the CMFB gates frozen, a 20 uA kick now settles to 10 nV (schematic, ff -40 C 1.89 V). The cm_kick bench kicks op and on, then sp and sn, with 20 uA to 1 mA in both states at every corner and end: back within 1 mV in 0.29 us at most, 0.009 mV peak to peak over the last 100 ns (own rows cm_kick_settle and cm_kick_ringing).
   * - D2
     - rst_n released mid-chirp raised valid on a sample of the beat tone (tt, 23.8 mV per side, 2 MHz, rst_n low for 0.1 us at 3.169 us, held offset -42.9 mV).
     - serious
     - valid now waits for the first complete chirp reset after rst_n. Two flops cleared by rst_n gate it: the synchronised reset must be seen low, then high with phi1a and phi1 high. The phases and the release that rst_n's own release runs are unchanged, so the loops still close from power-up. A chirp_rst already high at rst_n's release does not count, so valid then waits for the reset after it.
     - sequencer bench (row logic_bench), case rst_n_mid_chirp on the real-number model at typical: rst_n low for 0.1 us with the same tone running. The sequencer of the review raised valid 0.457 us after the release with -40.35 mV held input-referred (360 failed checks). The fixed sequencer keeps valid low until the next reset, which nulls the output to -0.0007 mV with a tone gain of 18.09 dB (0 failed checks). A pytest case runs both sequencers.
   * - D3
     - SPICE m= copies share one mismatch draw, and the kit divides the MIM and res_high_po mismatch by the square root of mult, so C_IN carried five times its sigma, C_OUT 1.7 times and R_S one unit's.
     - moderate
     - mult equal to m on C_IN, C_OUT and R_S in the schematics. The extracted C_IN and C_OUT units are separate devices with their own draws.
     - offset bench at ss -40 C, 30 samples, schematic: offset after auto-zero 0.390 mV at 3 sigma before and after, offset before auto-zero 4.27 mV before and 3.61 mV after. Whole run: 0.40 mV and 3.78 mV.
   * - D4
     - The corners never ran ff at 1.71 V, where XMT was in triode (-8.6 mV of margin) and the transconductor's CM loop gain fell from 517 to 186.
     - moderate
     - The lock runs the rows at both supply ends. R_L is 1.0 kohm and XMT is W = 520, so XMT keeps 112 mV at ff 85 C 1.71 V (and every device meant to saturate keeps 100.9 mV or more at ss -40 C 1.71 V). Both CM loops were given margin for the extraction.
     - headroom bench (make headroom) at ss -40 C and ff 85 C, both at 1.71 V. Every row runs at both supply ends in the whole run.
   * - D5
     - The settling row sees only hold drift on a symmetric schematic, 0.3 us after the output is frozen.
     - moderate
     - The settle bench prints the time from the start of the reset at which each driver output and each OTA output enters its 5 mV band for good.
     - settle bench: the driver outputs settle by 0.31 us and the OTA outputs by 0.11 us (ss -40 C), against the row's 1.0 us.
   * - D6
     - make channel rewrote the committed plot.
     - minor
     - make channel writes build/channel_tt.png. make channel-plot writes doc/channel_tt.png, and the README's caption names it.
     - make channel-plot.
   * - D7
     - A 0.3 us reset after a 300 mV input common-mode step nears the offset limit (0.97 mV at 3 sigma of 30 at ss -40 C).
     - minor
     - Neither is a case of the specification. The datasheet characterises offset and settling against reset length and common-mode step (make characterise) and advises a reset of 0.45 us or more where the mixer's common mode can step by more than 150 mV.
     - Rerun after D3 with the offset bench (reset_length = 0.3 us and cm_step = 0.3 V, the step taken with the 10 mV DC step 0.2 us before the reset), ss -40 C, 30 samples, on the landed schematic with mult added: 1.16 mV at 3 sigma about a mean of -0.20 mV, one sample beyond 1 mV. make characterise on the extracted core at ss -40 C 1.71 V, 30 samples a point: 1.42 mV at 3 sigma for 0.3 us after 300 mV (a miss, recorded), 0.375 to 0.388 mV at the other eight points of 0.3, 0.45 and 0.6 us by 0, 150 and 300 mV.

Review of the plan beyond the specification
-------------------------------------------

A review of the plan for the 30 dB mode, the drawn blocks and the I/Q pair, made before any of them was built, worked cases by hand with the kit's model files. Its findings are fixes to the plan. E1 and E3 to E6 are built with the 30 dB mode, E2 is built in the circuit and waits for the I/Q pair's row, and E7 waits for the drawn transconductor. Figures in the last column are from the whole sign-off run that `.ci/run` made on a clean clone of revision 45a2fa0, extracted amp_core with the other blocks as schematics, unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - In the 30 dB mode the split Miller capacitor also sets the OTA's common-mode loop, which senses op and on directly. Cutting Cc to about a third raises that loop's gain above its dominant pole and leaves it near 20 degrees at ff -40 C 1.71 V.
     - serious
     - The CMFB pair's transconductance falls by the same ratio in the 30 dB mode (a series section of RDEG, shorted in the 18 dB mode). Both CM loops are probed together in both modes.
     - Built: XRDEGH (67 kohm) in series with RDEG, shorted by XSDEG in the 18 dB mode. The stability bench probes each CM loop in the whole channel with the other loop closed, in both modes and both states. stability_ota_cm_30 is 68.7 degrees at its worst (ff 85 C 1.71 V). Building it showed a second case of the same kind: the transconductor's own CM loop fell to 27 degrees in the 30 dB mode, because the summing nodes' common-mode impedance is R2. Its sense quad's degeneration gains a 141 kohm section, with an anti-windup clamp that keeps a source common-mode step within one reset (design notes, The 30 dB mode). stability_gm_cm_30 is 52.5 degrees (ss -40 C 1.71 V), and cm_step_cm 37.7 mV (ss -40 C 1.71 V, the +1.2 V step in the 30 dB mode) against 100 mV.
   * - E2
     - The kit's res_high_po has a head term beside its body term, so one R2 unit has 0.51 % sigma and the I/Q gain mismatch nears its 0.2 dB row.
     - serious
     - Each R2 section is four units, two series pairs in parallel.
     - Built in the circuit: 16 units a side in four sections (XR2P1A1 to XR2N4B2), drawn as one interleaved row with dummies. The I/Q pair's gain mismatch row waits for the pair (pending, iq_pair).
   * - E3
     - The three steps after the specification would need about 258 CPU-minutes against 161, past CI's time on a 2-core machine.
     - serious
     - The 30 dB figures share the 18 dB runs, and each step first cuts the existing costs and lands with a measured table.
     - The overload and common-mode step work cut the existing benches first (design notes, Bench time). The 30 dB figures ride on the 18 dB runs (two analyses, or two resets on one mismatch draw), and every deck but the noise benches runs KLU. The whole CI of 45a2fa0 took 20.8 minutes and 136.2 CPU-minutes on 8 cores, against 30 minutes and 170 CPU-minutes (design notes, CPU time of a whole run).
   * - E4
     - A transmission-gate mode switch has no PMOS overdrive near vcm1 at ss -40 C 1.71 V.
     - minor
     - One LVT NMOS at the summing-node end, its capacitance counted in the summing-node match.
     - Built: XSR2P and XSR2N, nfet_01v8_lvt 200/0.15 with the body on the summing node in an isolated p-well, 7.0 to 24.9 ohm over the twelve points (schematic operating point, design notes). gain_step is 11.75 to 11.85 dB against 11.5 to 12.5 dB.
   * - E5
     - The switched Miller part, disconnected at one plate only, still loads op or z1 by about 0.42 pF.
     - minor
     - Disconnect it at both plates, and check the zero resistor in both modes.
     - Built: LVT transmission gates at both plates of XCC1S and XCC2S, and ties to vss in the 30 dB mode. The zero resistor is checked by the differential loop in both modes: stability_ota is 83.5 degrees and stability_ota_30 72.9 degrees at their worst points (ff 85 C 1.89 V and ss -40 C 1.89 V).
   * - E6
     - gain_sel and chirp_rst pass separate synchronisers, so a change within a clock of the reset lands at this reset or the next.
     - minor
     - gain_sel must be stable three clocks before chirp_rst rises, tested on both sides in the sequencer bench.
     - Built: the sequencer testbench takes gain_sel one clock either side of the setup time (cases mode_setup_met, mode_setup_missed and mode_after_setup_missed) and at every other timing, with the model in both modes (logic_bench 0 failed checks). The planted fault that loads gain_hi on every clock is caught by logic_bench.
   * - E7
     - The transconductor's own row named a virtual-ground load, an ideal amplifier in place of the OTA.
     - minor
     - The row loads the block with the channel's other blocks, amp_core among them, in both modes.
     - Not built yet. Locked row gm_cm_stability of the transconductor (pending, transconductor_layout).

Review of the built channel
---------------------------

A review of the built channel ran short cases that no row covered, on the netlists that the sign-off simulates. Figures in the last column are from the whole sign-off run of the frame_null configuration that `.ci/run` made on a clean clone of revision b5edd2c, on the extracted amp_core with the other blocks as schematics, unless a run is named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - F1
     - After a normal sample, a differential step of 100 mV per side held for 3 us lifted the driver gate above vdd through C_OUT, S_OUT's PMOS drained the held charge, and the held offset moved by -8.0 mV input-referred at tt (-23 mV with 300 mV at ff 85 C 1.89 V) for the rest of the chirp.
     - serious
     - Each side has an output limiter in the autozero cell (XMLR to XMLC), a current comparator between the held node and a replica tied to vdd. Once the held node reaches the rail it pulls its OTA output down, and below the trip it is off, so the linear swing sees a few femtofarads. S_OUT's PMOS is a high-Vt device of 0.15 um, which leaks 5 pA at dp = vdd at ff 85 C against 6.5 nA for the standard one. Both are drawn.
     - overload bench, five overloads side by side (steps of 100 and 300 mV per side of both signs and a 2 MHz burst of 200 mV per side, 3 us each), own rows overload_shift and overload_cm at every corner and end: shift at most 0.009 mV, output common mode at most 14.8 mV off vdd/2. The bench read -8.00 mV at tt and +23.2 mV at ff 85 C 1.89 V on the circuit before the fix. While an overload starts the held node still overshoots the rail for a few nanoseconds (up to 0.31 V at ss -40 C 1.71 V), with S_OUT off throughout.
   * - F2
     - A source common-mode step within 0.3 to 1.5 V, 0.2 us before a nominal reset, left the output common mode 201 to 359 mV above vdd/2 for the chirp at ss -40 C 1.71 V, with 17.05 dB of gain after -1.2 V and 2.92 mV of offset at 3 sigma of 10 after +1.2 V.
     - serious
     - The vgb buffer's tail boosts itself on a large error (adaptive bias with a 20 % dead band), its mirror is B = 8 and its decoupling 8 pF, so vgb is within 100 mV of its value 0.13 us after S_IN closes. The vref amplifier runs at 40 uA into 8 pF. The transconductor's CM sense quad is two degenerated pairs with their own sinks, so ctop slews twice as fast without losing headroom.
     - cm_step bench, four steps side by side (-1.2, -0.6, +0.6 and +1.2 V), own rows cm_step_cm, cm_step_settle and cm_step_gain at every corner and end: output common mode at most 15.5 mV off vdd/2, settling at most 0.004 mV, gain 17.77 to 18.24 dB. `make characterise-steps`: 0.393 mV at 3 sigma of 30 after both 1.2 V steps at ss -40 C 1.71 V. The bench read 331.5 mV and 16.39 dB on the circuit before the fix.
   * - F3
     - Supply and source common-mode rejection were unknown. One draw at tt gave about 55 dB for the supply and 45 to 50 dB for the source common mode.
     - moderate
     - Characterised over 10 mismatch samples at tt and ff 85 C 1.89 V (`make characterise-rejection`) and stated in the datasheet. Without mismatch the extracted core's supply rejection was 55 dB, because the gn bus above C_IN ran over the vdd line (34 fF against 1.7 fF on gp). The vss line now lies under both gate buses and vdd between the input buses. The common-mode rejection is set by the matching of the tail-less pair's two sides, and no cheap change moves it.
     - rejection bench (.ac in the hold state, 10 samples): PSRR at least 70.6 dB at 1 MHz and 63.5 dB at 10 MHz, CMRR at least 41.4 dB. The output common mode follows 0.51 V per volt on vdd at 1 MHz.
   * - F4
     - The settle bench compared each output with its own final value, so it could not see a held common-mode error.
     - moderate
     - The settle and startup benches also print each output against vdd/2 (out_cm_mv).
     - settle bench: outputs 7.5 to 14.8 mV below vdd/2 1.0 us after the reset starts, over the twelve points. startup bench: outputs 9.5 to 64.7 mV below vdd/2 at the end of each start, the most after the fast ramp at ss -40 C 1.71 V, which the startup row (64.2 mV against 100) also sees. The cm_step rows hold the output common mode after a step.
   * - F5
     - The datasheet tied valid to a complete reset, but a chirp_rst pulse under 0.3 us seen for two clocks takes a partial sample and valid still rises.
     - minor
     - The datasheet now says so.
     - None; no requirement asks for it.

Review of the overload and common-mode repairs
----------------------------------------------

A review of the overload and common-mode repairs ran cases outside the benches on the landed netlists (extracted amp_core, the other blocks as schematics): source common-mode steps of -0.9, -0.3, +0.3 and +0.9 V 10 ns before a nominal reset, and overloads of up to 0.5 V per side for 20 us and bursts of 0.3 V per side at 2 and 15 MHz. All held but one figure, and that one was the bench's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - H1
     - The overload deck with a burst of 0.3 V per side at 15 MHz for 3 us, ss -40 C 1.71 V, read a held-offset shift of 0.22 mV on its own settings (largest step 20 ns, reltol 1e-3). A copy with that case alone moved C_IN's held difference by 0.36 mV, and by 0.0001 mV with a 2 ns step and reltol 1e-5. The integrator's charge error on the floating nodes, not the circuit.
     - moderate
     - Every transient bench whose figure rests on C_IN or C_OUT (offset, droop, settle, channel, overload, cm_step, startup, hd3) takes step_cut and rel_tol, and `make convergence` reruns each at its worst corner with a quarter of the largest step and reltol 1e-5. The overload bench gains a 20 MHz burst of 0.3 V per side. Its error came from the tolerance, not the step, so the bench runs its six overloads one after another in one channel at reltol 1e-5 (at 1e-4 the shift had not converged at ff 85 C 1.71 V). The startup bench's rail start, which could not run at a tighter tolerance, holds its nodes at the ramping supply through switches.
     - `make convergence` (design notes, Time step and tolerance, run of 51715ef): every figure of the eight benches converged, the overload bench's at ss -40 C 1.71 V and ff 85 C 1.71 V, its 20 MHz shift by at most 0.0008 mV. Own rows overload_shift and overload_cm at every corner and end with the 20 MHz case, at reltol 1e-5: shift at most 0.009 mV, output common mode at most 14.8 mV off vdd/2 (whole run of 110ecfd). The held node spends up to 842 ns of the 20 MHz burst more than 0.1 V above vdd (ss -40 C 1.71 V), with S_OUT below its threshold.
