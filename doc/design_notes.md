# FRAME-NULL design notes

Each note is a failure met while building the channel, with its cause and the fix that went in. Figures are from schematic runs of the benches named, at the corner named.

## Transconductor and bias

**Gain short of the budget with R_S = 250 ohm.** With x = 1.5 the body effect of the input devices (gmbs about 0.23 gm) gives G_m = gm/(1 + (gm + gmbs) R_S), so G_m R2 could not reach +19.6 dB. R_S is now 205 ohm, made of 19 copies of the 3.9 kohm unit that also forms R2, so x = 1.37 and the gain is a ratio of like resistors.

**Input devices too weak at L = 2 um.** W = 240, L = 2 gave 4.8 mS at 0.4 mA. W = 380, L = 1.2 (19 fingers) gives 6.7 mS and, at the same gain, less input noise per side (3.9 against 4.2 nV/rtHz in a .noise sweep of five sizes).

**R_S came out at 3.9 kohm.** The kit's res_high_po takes `mult` into its mismatch term only, so a `mult` of 19 left one unit. The resistor is now written with `m=19`.

**CM actuator in triode at 85 C.** With R_L = 1.5 kohm the top node left the PMOS actuator 0.13 V, and the summing node common mode was 6.6 mV off at ff 85 C. R_L is 1.2 kohm and the actuator is W = 400, L = 0.5.

**CM loop phase margin of 40 degrees.** A 20 uA sense tail with 1.6 pF on the actuator gate crossed over too fast. A 10 uA tail and 4 pF give 58 to 75 degrees over the corners in a block bench with an ideal transimpedance in place of the OTA, and 47.6 degrees at ss -40 C in the channel's stability bench.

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

## Driver

**Follower gate above vdd at ss -40 C.** A W = 60 follower at 250 uA needed vref = 1.519 V at tt and peaked above vdd at ss -40 C 1.71 V, because the LVT device's vgs is 0.62 V at tt and 0.68 V at ss. The follower is W = 160, L = 0.5 at 200 uA, with 39 mV of gate margin at ss -40 C. The vref replica follows it at 1/10 (W = 16, two 8 um fingers, 20 uA).

## Sequencer and co-simulation

**One clock later than the event table.** The phase logic reads the second synchroniser flop, so every phase moves one clock after the plan's table. valid comes 1.042 to 1.061 us after the reset starts, which still clears the 1.0 us settling point. Reading the first flop would remove the clock but take a possibly metastable value.

**Phases stuck in the first co-simulation.** d_cosim maps the first element of an instance vector to the top bit, so the clock went into chirp_rst. The instance lists its nets from the top bit down.

**Counts ran at double speed.** An adc_bridge passes a level between its two thresholds as x, and Icarus took 0, x, 1 as two rising edges. The bridge has one threshold at vdd/2, and the wrapper reads any input that is not 1 as 0.

**Edges 1 ns late.** The adc_bridge's default delay is 1 ns. It is set to 10 ps.

**One analysis and one sequencer a process.** Icarus runs a .vvp once in an ngspice process, so a deck with the co-simulated sequencer can run one analysis and hold one sequencer. The startup bench runs its three starts as three channels on one sequencer in one transient, and the ac bench drives its sampled channel from sources with the sequencer's timing.

## Benches

**Hold-state ties lost to leakage.** With S_IN widened, the 1 Gohm ties of the hold-state benches let the gates sit 6.7 mV below vgb at ss 85 C, beyond the 5 mV check, because about 7 pA of junction leakage flows there. The ties are 100 Mohm now, still noiseless, and the check stays at 5 mV.

**Benches started from a hold with the gates near 0 V.** ngspice takes the operating point with the co-simulated phases low, so the floating gates sat near 70 mV. The 0.1 us of sample before rst_n's release could not pull 40 pF that far, and the reset that followed began with the gates 400 mV below vgb. The transconductor was off, the OTA saturated, and the sample closed before it recovered, with the driver gates 0.4 V above vref. A mismatch sample then showed 0.94 mV of apparent droop (droop bench, tt 85 C) that was really the recovery. The benches with the sequencer now hold the floating nodes near their sampled values through the operating point (.ic), and the same sample shows 0.6 uV.

**Transients limited to the print step.** ngspice takes the print step as the largest time step unless one is given, so a 2 ns step made the startup bench take 200 s of CPU. Every transient gives its own largest step.

**A common-mode loop that turns past 180 degrees.** Broken at the OTA's CMFB, the loop gain's phase rises through 180 degrees near 5 MHz at a gain of 15, because the transconductor's CM loop stays closed and the two loops share the summing nodes. The closed loop settles cleanly, and the phase margin is taken at the unity crossing from the phase between -180 and 180 degrees.

## Open points

A reset that starts with the gates far from vgb (a common-mode step of several hundred mV at the mixer between chirps) saturates the OTA and is not finished in 0.6 us. During such a sample vref, which has 2.4 pF and a slow error amplifier, is dragged by the OTA outputs through C_OUT and R_B. No bench applies a common-mode step at the input yet.

## CPU time of one typical run

Measured with `signoff sim` at tt on this machine, one ngspice thread a run.

| Bench | CPU s |
|---|---|
| ac (pinned .ac and a sampled transient) | 7 |
| noise | 3 |
| settle | 6 |
| offset (one mismatch sample) | 7 |
| droop (100 us of hold) | 12 |
| power | 7 |
| hd3 | 11 |
| channel | 10 |
| stability (three loops, two states) | 10 |
| startup (three starts in one run) | 41 |

The startup bench sits at the plan's 40 s budget, because it simulates three channels over 104 us.
