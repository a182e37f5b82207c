# Design notes: source common-mode steps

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

## Results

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
