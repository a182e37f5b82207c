# FRAME-NULL datasheet

FRAME-NULL is the baseband amplifier of one I or Q channel of a D-band FMCW radar receiver, in SKY130 at 1.8 V. It takes the differential output of a Gilbert-cell mixer with a 500 ohm load per side, amplifies it by 18 dB or 30 dB over more than 20 MHz, and drives the channel's ADC (1 pF per side). In each chirp's reset interval it stores the DC of the whole path on MIM capacitors, the mixer's self-mixing included, and holds that correction through the chirp that follows. The channel needs a 10 uA reference and a 50 MHz clock, and its own sequencer turns the chirp-reset pulse into the switch phases.

```
              C_IN             transconductor           OTA with R2 (TIA)         C_OUT              driver
 inp/inn ---||---+--> [ NMOS pair, R_S, R_L, CM loop ] ==> [ Miller + CT-CMFB ] ---||---+--> [ LVT followers ] --> outp/outn
 500 ohm         |                                                                      |                        1 pF per side
 per side    S_IN (phi1a)                                                      R_B + S_OUT (phi1)
                 |                                                                      |
                vgb <------ bias: constant-gm core, vgb buffer, mirrors of iref ------> vref
 clk, rst_n, chirp_rst, gain_sel --> sequencer --> phi1a, phi1, gain_hi (to the channel), phi2, valid (to the system)
```

The gain is a ratio of like parts, so it holds to within a few tenths of a dB over process, supply and temperature. C_IN (20 pF per side) takes the mixer's DC and common mode, so neither the transconductor nor the OTA ever sees them. In the reset, S_IN ties the transconductor gates to vgb and S_OUT ties the driver gates to vref through R_B. The sequencer opens S_IN first and S_OUT three clocks later, so the output sample also takes in the charge that S_IN left on C_IN. During the chirp nothing but leakage charges the held nodes, so the channel has no high-pass corner.

The 30 dB mode serves the far targets, whose beat frequencies are the highest, so it keeps the whole 20 MHz. It is set in the OTA's feedback. R2 is four equal sections, and in the 18 dB mode a switch at the summing node shorts three of them. In the 30 dB mode R2 is four times larger and the gain rises by 12 dB. The Miller capacitor and the common-mode loops' gains are cut with it, so the loops keep their margins in both modes. The mode is chosen by gain_sel and taken at the next chirp reset, because C_OUT stores the chain's offset times the gain of the mode in which it was sampled.

## Pins

The analog channel (spice/channel.spice, subcircuit `channel`) and the sequencer (rtl/sequencer.sv) are placed side by side. The sequencer's phi1a, phi1 and gain_hi reach the channel through kit buffers (sky130_fd_sc_hd__buf_2).

| Pin | Block | Direction | Description |
|---|---|---|---|
| inp, inn | channel | analog in | Mixer output, AC-coupled through C_IN. Source 500 ohm per side, common mode 0.3 to 1.5 V |
| outp, outn | channel | analog out | To the ADC, 1 pF per side. Common mode vdd/2, swing 0.8 Vppd |
| iref | channel | analog in | Reference current of 10 uA, which flows into the pin |
| phi1a | channel | logic in | High closes S_IN (input sample). From the sequencer through a buffer |
| phi1 | channel | logic in | High closes S_OUT (output sample). From the sequencer through a buffer |
| gain_hi | channel | logic in | High selects the 30 dB mode. From the sequencer through a buffer, static through the chirp |
| vdd | channel | supply | 1.71 to 1.89 V |
| vss | channel | supply | Ground |
| clk | sequencer | logic in | 50 MHz clock |
| rst_n | sequencer | logic in | Asynchronous reset, active low. Holds the sample state (phi1a and phi1 high) |
| chirp_rst | sequencer | logic in | Chirp reset, asynchronous, high for the reset interval |
| gain_sel | sequencer | logic in | Gain mode, asynchronous. High selects 30 dB from the next chirp reset on. Stable 3 clocks before chirp_rst rises |
| phi1a, phi1 | sequencer | logic out | Sample phases, to the channel |
| phi2 | sequencer | logic out | High in the hold. No switch of the channel uses it |
| valid | sequencer | logic out | High 16 clocks into each hold. It does not flag a reset shorter than 0.3 us |
| gain_hi | sequencer | logic out | Gain mode of the channel, loaded at the reset. Low while rst_n is low |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Source resistance, per side | | 500 | | ohm |
| Source common mode | 0.3 | | 1.5 | V |
| Load capacitance, per side | | 1 | | pF |
| Reference current into iref | | 10 | | uA |
| Clock | | 50 | | MHz |
| Reset pulse (chirp_rst high) | 0.3 | 0.6 | | us |
| gain_sel stable before chirp_rst rises | 60 | | | ns |

Process corners are tt, ss (with high resistors and capacitors) and ff (with low ones). The 0.3 us reset is the least for a full null, and the characterisation below shows what it costs. The benches drive the source at a common mode of 0.9 V, the characterisation steps it to 1.2 V, and the cm_step bench steps it across the whole range (0.3 to 1.5 V and back) just before a reset.

## Electrical characteristics

Min and max are the extremes over the corners, both temperature ends and both supply ends that each row runs, with the point where each falls. Typ is tt at 1.8 V and 27 C (droop, which the specification holds at 85 C, is typical at tt 85 C 1.8 V). Rows that run the channel simulate amp_core (the OTA with its auto-zero switches and capacitors) from its extracted layout, capacitance only, with the bias, transconductor and driver as schematics with estimated wire loads. The offset and droop rows carry mismatch, 30 and 10 samples. The noise row is an estimate from .noise in the hold state, because ngspice has no periodic noise analysis. The table is written by `make datasheet-table`, and its first line names the runs that it comes from. The whole run below is the one that `.ci/run` made on a clean clone of revision 45a2fa0. Rows of the 30 dB mode come from the same runs as those of the 18 dB mode. The generator reads the run's report.json and refuses a run whose inputs differ from its checkout. The layout GDS is written without time stamps, so every build of a revision gives the same file.

<!-- electrical begin -->
Min and max from the whole sign-off run in build/signoff/frame_null (verdict OPEN, revision 45a2fa0), typical (tt, 1.8 V, 27 C) from build/datasheet/typical at 45a2fa0 with uncommitted changes, build/datasheet/droop_tt at 45a2fa0 with uncommitted changes, build/datasheet/offset_tt at 45a2fa0.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench, netlist |
|---|---|---|---|---|---|---|---|
| Gain at 1 MHz | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 17.76 (ff 85 C 1.71 V) | 18.04 | 18.22 (ss 85 C 1.89 V) | dB | 16.5 to 19.5 | ac, extracted amp_core, other blocks schematic |
| Gain at 1 MHz, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 29.51 (ff 85 C 1.71 V) | 29.87 | 30.06 (ss -40 C 1.89 V) | dB | 28.5 to 31.5 | ac, extracted amp_core, other blocks schematic |
| Gain step from the 18 dB to the 30 dB mode at 1 MHz | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 11.75 (ff 85 C 1.71 V) | 11.82 | 11.85 (ss -40 C 1.89 V) | dB | 11.5 to 12.5 | ac, extracted amp_core, other blocks schematic |
| -3 dB bandwidth | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 33.65 (ss 85 C 1.71 V) | 43.4 | 56.56 (ff -40 C 1.89 V) | MHz | at least 20 | ac, extracted amp_core, other blocks schematic |
| -3 dB bandwidth, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 28.92 (ss 85 C 1.71 V) | 37.85 | 50.72 (ff -40 C 1.89 V) | MHz | at least 20 | ac, extracted amp_core, other blocks schematic |
| -3 dB bandwidth, stretch | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 33.65 (ss 85 C 1.71 V) | 43.4 | 56.56 (ff -40 C 1.89 V) | MHz | at least 30 (stretch) | ac, extracted amp_core, other blocks schematic |
| Gain of a 2 MHz tone after auto-zero, whole channel | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 17.74 (ff -40 C 1.71 V) | 18.03 | 18.21 (ss 85 C 1.89 V) | dB | 16.5 to 19.5 | channel, extracted amp_core, other blocks schematic |
| Gain of a 2 MHz tone after auto-zero, whole channel, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 29.5 (ff 85 C 1.71 V) | 29.85 | 30.03 (ss 85 C 1.89 V) | dB | 28.5 to 31.5 | channel, extracted amp_core, other blocks schematic |
| Beat tone gain, whole channel, typical corner | tt; 27 C; 1.8 V | 18.03 (tt 27 C 1.8 V) | 18.03 | 18.03 (tt 27 C 1.8 V) | dB | 16.5 to 19.5 | channel, extracted amp_core, other blocks schematic |
| Input-referred offset after auto-zero, 3 sigma | tt, ss and ff; -40 and 85 C; 1.71, 1.8 and 1.89 V; 3 sigma of 30 samples | -0.3763 (ff 85 C 1.89 V, 3 sigma of 30) | -0.3646 to 0.4117 | 0.4243 (ff 85 C 1.89 V, 3 sigma of 30) | mV | -1 to 1 | offset, extracted amp_core, other blocks schematic |
| Input-referred offset after auto-zero, 3 sigma, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71, 1.8 and 1.89 V; 3 sigma of 30 samples | -0.09719 (ff 85 C 1.89 V, 3 sigma of 30) | -0.09379 to 0.1055 | 0.1095 (ff 85 C 1.89 V, 3 sigma of 30) | mV | -1 to 1 | offset, extracted amp_core, other blocks schematic |
| Input-referred offset before auto-zero, 3 sigma | tt, ss and ff; -40 and 85 C; 1.71, 1.8 and 1.89 V; 3 sigma of 30 samples | -3.446 (ff 85 C 1.89 V, 3 sigma of 30) | -3.167 to 3.077 | 3.357 (ff 85 C 1.89 V, 3 sigma of 30) | mV | reported | offset, extracted amp_core, other blocks schematic |
| Residual of a nulled 10 mV DC step, input-referred | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 2.461e-5 (ss 85 C 1.71 V) | 0.0003515 | 0.0004025 (ff -40 C 1.71 V) | mV | -1 to 1 | channel, extracted amp_core, other blocks schematic |
| Residual of a nulled 10 mV DC step, input-referred, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | -0.0001969 (ss -40 C 1.89 V) | -0.0001245 | 2.647e-6 (ff 85 C 1.71 V) | mV | -1 to 1 | channel, extracted amp_core, other blocks schematic |
| Output settling error 1.0 us after a 0.6 us reset starts | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 0.0002124 (ff 85 C 1.89 V) | 0.0009393 | 0.004735 (ss -40 C 1.89 V) | mV | at most 5 | settle, extracted amp_core, other blocks schematic |
| Output settling error 1.0 us after a 0.6 us reset starts, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 0.0006498 (tt -40 C 1.71 V) | 0.001754 | 0.005498 (ff 85 C 1.89 V) | mV | at most 5 | settle, extracted amp_core, other blocks schematic |
| Shift of the held offset across a 3 us overload of up to 300 mV per side, input-referred, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | -0.007301 (ff -40 C 1.89 V) | -0.001048 | 0.0087 (tt -40 C 1.89 V) | mV | -1 to 1 | overload, extracted amp_core, other blocks schematic |
| Output common-mode error 1 us after an overload, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 7.601 (ff 85 C 1.89 V) | 10.88 | 14.91 (ss -40 C 1.71 V) | mV | at most 100 | overload, extracted amp_core, other blocks schematic |
| Output common-mode error after a source common-mode step of up to 1.2 V before a reset, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 7.894 (ff 85 C 1.89 V) | 11.41 | 37.65 (ss -40 C 1.71 V) | mV | at most 100 | cm_step, extracted amp_core, other blocks schematic |
| Output settling error after a source common-mode step before a reset, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 0.0001581 (ss -40 C 1.71 V) | 0.000288 | 0.002781 (ss -40 C 1.89 V) | mV | at most 5 | cm_step, extracted amp_core, other blocks schematic |
| Gain in the hold after a source common-mode step, both modes, on the 18 dB mode's scale | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 17.51 (ff 85 C 1.71 V) | 17.86 | 18.23 (ss 85 C 1.89 V) | dB | 16.5 to 19.5 | cm_step, extracted amp_core, other blocks schematic |
| Droop of the held offset over 100 us, input-referred | tt, ss and ff; 85 C; 1.71, 1.8 and 1.89 V; 10 samples each | -0.0002572 (ff 85 C 1.89 V, sample 7) | -0.0002258 to 0.000216 | 0.0002393 (ff 85 C 1.89 V, sample 9) | mV | -1 to 1 | droop, extracted amp_core, other blocks schematic |
| Input-referred noise at 1 MHz (estimate from .noise) | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 6.512 (ff -40 C 1.89 V) | 7.562 | 8.597 (ss 85 C 1.71 V) | nV/rtHz | at most 10 | noise, extracted amp_core, other blocks schematic |
| Input-referred noise at 1 MHz, 30 dB mode (estimate from .noise) | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 6.22 (ff -40 C 1.89 V) | 7.212 | 8.19 (ss 85 C 1.71 V) | nV/rtHz | at most 10 | noise, extracted amp_core, other blocks schematic |
| Supply power | tt; 27 C; 1.8 V | 4.625 (tt 27 C 1.8 V) | 4.625 | 4.625 (tt 27 C 1.8 V) | mW | at most 6 | power, extracted amp_core, other blocks schematic |
| HD3 at 0.8 Vppd and 2 MHz | tt; 27 C; 1.8 V | -67.85 (tt 27 C 1.8 V) | -67.85 | -67.85 (tt 27 C 1.8 V) | dBc | at most -45 (stretch) | hd3, extracted amp_core, other blocks schematic |
| HD3 at 0.8 Vppd and 2 MHz, 30 dB mode | tt; 27 C; 1.8 V | -74.08 (tt 27 C 1.8 V) | -74.08 | -74.08 (tt 27 C 1.8 V) | dBc | at most -45 (stretch) | hd3, extracted amp_core, other blocks schematic |
| Common-mode error after start-up | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 10.29 (tt 85 C 1.71 V) | 10.78 | 40.99 (ss -40 C 1.71 V) | mV | at most 100 | startup, extracted amp_core, other blocks schematic |
| Tone gain in the first hold after start-up | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 17.74 (ff -40 C 1.71 V) | 18.03 | 18.21 (ss 85 C 1.89 V) | dB | 16.5 to 19.5 | startup, extracted amp_core, other blocks schematic |
| Phase margin, OTA differential loop | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 83.53 (ff 85 C 1.89 V) | 89.97 | 94.66 (ss 85 C 1.71 V) | deg | at least 60 | stability, extracted amp_core, other blocks schematic |
| Phase margin, OTA differential loop, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 72.89 (ss -40 C 1.89 V) | 77.25 | 81.88 (ff 85 C 1.71 V) | deg | at least 60 | stability, extracted amp_core, other blocks schematic |
| Phase margin, OTA common-mode loop | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 54.95 (ff -40 C 1.71 V) | 61.19 | 71.35 (ss -40 C 1.71 V) | deg | at least 45 | stability, extracted amp_core, other blocks schematic |
| Phase margin, OTA common-mode loop, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 68.68 (ff 85 C 1.71 V) | 73.53 | 84.1 (ss -40 C 1.89 V) | deg | at least 45 | stability, extracted amp_core, other blocks schematic |
| Phase margin, transconductor common-mode loop | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 54.14 (ss -40 C 1.89 V) | 59.54 | 70.48 (ff 85 C 1.71 V) | deg | at least 45 | stability, extracted amp_core, other blocks schematic |
| Phase margin, transconductor common-mode loop, 30 dB mode | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 52.54 (ss -40 C 1.71 V) | 60.01 | 75.16 (ff 85 C 1.71 V) | deg | at least 45 | stability, extracted amp_core, other blocks schematic |
| Recovery from common-mode kicks, to 1 mV, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 0.1421 (ff -40 C 1.89 V) | 0.1617 | 0.1955 (ss 85 C 1.71 V) | us | at most 1 | cm_kick, extracted amp_core, other blocks schematic |
| Common-mode ringing after kicks, peak to peak, both modes | tt, ss and ff; -40 and 85 C; 1.71 and 1.89 V | 0.008773 (ff -40 C 1.71 V) | 0.01238 | 0.01551 (ss 85 C 1.89 V) | mV | at most 0.05 | cm_kick, extracted amp_core, other blocks schematic |
| Model against transistors, bandwidth error | tt, ss and ff; -40, 27 and 85 C; 1.71, 1.8 and 1.89 V | -1.92 (ff 85 C 1.89 V) | -1.466 | -1.466 (tt 27 C 1.8 V) | % | -10 to 10 | model, model against the extracted core |
| Model against transistors, bandwidth error, 30 dB mode | tt, ss and ff; -40, 27 and 85 C; 1.71, 1.8 and 1.89 V | -0.2995 (ff 85 C 1.89 V) | 0.6093 | 1.338 (ss -40 C 1.71 V) | % | -10 to 10 | model, model against the extracted core |
| Self-checking bench of the sequencer around the model: failed checks | tt; 27 C; 1.8 V | 0 (tt 27 C 1.8 V) | 0 | 0 (tt 27 C 1.8 V) |  | at most 0 | sequencer, RTL in Icarus |
| Reset test in Icarus: outputs unknown after reset | tt; 27 C; 1.8 V | 0 (tt 27 C 1.8 V) | 0 | 0 (tt 27 C 1.8 V) |  | at most 0 | sequencer, RTL in Icarus |
| Sequencer through the stock OpenROAD flow: routing violations | tt; 27 C; 1.8 V | 0 (tt 27 C 1.8 V) | 0 | 0 (tt 27 C 1.8 V) |  | at most 0 | flow, RTL through the OpenROAD flow |
| Sequencer: worst setup slack at the slow corner, 5% derate | tt; 27 C; 1.8 V | 13.4 (tt 27 C 1.8 V) | 13.4 | 13.4 (tt 27 C 1.8 V) | ns | at least 0 | flow, RTL through the OpenROAD flow |
| Sequencer: worst hold slack at the slow corner, 5% derate | tt; 27 C; 1.8 V | 0.8699 (tt 27 C 1.8 V) | 0.8699 | 0.8699 (tt 27 C 1.8 V) | ns | at least 0 | flow, RTL through the OpenROAD flow |
| Sequencer: worst setup slack at the fast corner, 5% derate | tt; 27 C; 1.8 V | 14.97 (tt 27 C 1.8 V) | 14.97 | 14.97 (tt 27 C 1.8 V) | ns | at least 0 | flow, RTL through the OpenROAD flow |
| Sequencer: worst hold slack at the fast corner, 5% derate | tt; 27 C; 1.8 V | 0.1078 (tt 27 C 1.8 V) | 0.1078 | 0.1078 (tt 27 C 1.8 V) | ns | at least 0 | flow, RTL through the OpenROAD flow |
| I/Q pair, 18 dB mode: gain of I minus gain of Q at 1 MHz, 500 ohm source and 1 pF load per side, hold state (mismatch run) | not in this run |  | not run |  | dB | -0.2 to 0.2 | iq |
| I/Q pair, 18 dB mode: phase of I minus phase of Q at 20 MHz, hold state (mismatch run) | not in this run |  | not run |  | deg | -1 to 1 | iq |
| I/Q pair, 30 dB mode: gain of I minus gain of Q at 1 MHz, hold state (mismatch run) | not in this run |  | not run |  | dB | -0.2 to 0.2 | iq |
| I/Q pair, 30 dB mode: phase of I minus phase of Q at 20 MHz, hold state (mismatch run) | not in this run |  | not run |  | deg | -1 to 1 | iq |
| Whole I/Q pair with its sequencer: gain of 2 MHz tones in quadrature after auto-zero, the worse path | not in this run |  | not run |  | dB | 16.5 to 19.5 | iq_channel |
| Whole I/Q pair with its sequencer: input-referred residual after nulling 10 mV of DC on I and -10 mV on Q, the worse path | not in this run |  | not run |  | mV | -1 to 1 | iq_channel |
<!-- electrical end -->

The uncommitted changes of the typical runs were generated documents only, the datasheet's plots and the design notes' convergence table, which `make datasheet` and `make convergence` had just rewritten in the same checkout.

## Frequency response, noise and offset

![Gain and phase of both modes at three corners](datasheet_ac.png)

Gain and phase of the channel in the hold state in both modes, from `make datasheet` (datasheet_ac bench through `signoff sim` at tt 27 C 1.8 V, ss -40 C 1.71 V and ff 85 C 1.89 V), on the extracted amp_core with the other blocks as schematics. In the 18 dB mode the gain at 1 MHz is 18.04, 18.16 and 17.81 dB and the -3 dB bandwidth 43.4, 36.2 and 52.9 MHz. In the 30 dB mode they are 29.87, 29.98 and 29.58 dB and 37.9, 31.8 and 46.3 MHz (runs at 45a2fa0). The small phase lead below 100 kHz comes from the 100 Mohm ties that hold-state benches put on the held nodes (with C_OUT they make a corner near 0.8 kHz). The channel itself has no high-pass corner in the hold.

![Input-referred noise density](datasheet_noise.png)

Input-referred noise density in the hold state, an estimate from .noise (datasheet_noise bench, `make datasheet`, tt 27 C 1.8 V, extracted amp_core), without the source resistors' own noise. It is 7.56 nV/rtHz at 1 MHz (run at 45a2fa0). Below about 100 kHz the flicker noise of the input devices dominates. The noise that each sample freezes into the held offset is not in this figure, because ngspice's devices are silent in a transient.

![Offset after auto-zero](datasheet_offset.png)

Input-referred offset 1 us into the hold, with 10 mV of differential DC at the input through the reset, for 30 mismatch samples (offset bench, `make datasheet`, tt 27 C 1.8 V, extracted amp_core, mismatch on every block). The mean is 0.024 mV and 3 sigma 0.388 mV, so mean plus and minus 3 sigma (dashed) lie at -0.36 and 0.41 mV, against the specification's 1.0 mV (18 dB mode, run at 45a2fa0).

![Channel at tt through a reset and a 2 MHz tone](channel_tt.png)

The whole channel with its sequencer co-simulated, at tt on the extracted amp_core with the other blocks as schematics (channel bench, made by `make channel-plot` at 45a2fa0). A 10 mV DC step reaches the output until the reset at 0.4 us nulls it, and the 2 MHz tone that starts at 2.2 us comes out 18.0 dB larger. gain_sel then rises, the DC steps to -10 mV, and the second reset nulls it in the 30 dB mode, where a tone of a quarter of the amplitude comes out 29.8 dB larger.

## Reset length and common-mode step

The offset and settling rows hold for the nominal 0.6 us reset with the input common mode unchanged. `make characterise` repeats both benches with shorter resets and with a step of the input common mode, taken together with the 10 mV DC step 0.2 us before the reset starts. It runs at ss -40 C 1.71 V, where the sample is slowest. The offset column is 3 sigma of 30 mismatch samples about their mean, the worse of mean minus and mean plus 3 sigma, and the settling columns give the error 1.0 us after the reset starts and the time from the reset's start at which both driver outputs enter their 5 mV band for good.

<!-- characterisation begin -->
From make characterise: signoff sim of the offset bench (30 mismatch samples a point) and the settle bench at ss, -40 C, 1.71 V, on the extracted amp_core with the other blocks as schematics. Runs in build/characterise/offset (revision 6bd8e91 with uncommitted changes) and build/characterise/settle (revision 6bd8e91 with uncommitted changes). The uncommitted changes were to documents only (the README, the design notes and the design review).

| Reset (us) | CM step (mV) | Samples | Mean (mV) | Largest sample (mV) | 3 sigma about the mean (mV) | Offset | Settling error (mV) | Output in 5 mV band (us) | Settling |
|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 0 | 30 | -0.00622 | 0.23 | 0.335 | met | 0.0006859 | 0.158 | met |
| 0.3 | 150 | 30 | -0.024 | -0.243 | 0.367 | met | 0.0005451 | 0.252 | met |
| 0.3 | 300 | 30 | -0.111 | 0.583 | 0.786 | met | 0.0112 | 0.376 | met |
| 0.45 | 0 | 30 | -0.00126 | 0.235 | 0.33 | met | 0.000567 | 0.159 | met |
| 0.45 | 150 | 30 | -0.00204 | 0.231 | 0.331 | met | 0.0004569 | 0.258 | met |
| 0.45 | 300 | 30 | -0.00546 | -0.226 | 0.338 | met | 0.0115 | 0.434 | met |
| 0.6 | 0 | 30 | -0.00112 | 0.235 | 0.329 | met | 0.001066 | 0.159 | met |
| 0.6 | 150 | 30 | -0.00117 | 0.234 | 0.329 | met | 0.001179 | 0.259 | met |
| 0.6 | 300 | 30 | -0.00142 | 0.233 | 0.33 | met | 0.009997 | 0.443 | met |
<!-- characterisation end -->

Every point of the grid meets 1.0 mV. The corner of the grid, a 0.3 us reset after a 300 mV common-mode step, is still the worst, with 0.79 mV at 3 sigma about a mean of -0.11 mV against 0.33 to 0.37 mV at every other point, because a 0.3 us sample ends while the chain is still recovering from the step. Before the vgb buffer, vref and the transconductor's common-mode loop were stiffened for the common-mode steps below, that point read 1.42 mV and missed. A reset of 0.45 us or more recovers a 300 mV step in full (0.34 mV).

The settling error 1.0 us after the reset starts stays below 0.012 mV at every point, and the driver outputs are inside their band by 0.44 us. The settle bench carries no mismatch, so the spread of the short reset does not show there.

### Steps across the whole source range

The largest steps that the source common mode can make, 0.3 to 1.5 V and 1.5 to 0.3 V, are characterised the same way with the nominal 0.6 us reset (`make characterise-steps`, part of `make characterise`). The cm_step bench holds the output common mode, the settling and the gain after these steps at every corner. The table below adds the offset over 30 mismatch samples at ss -40 C 1.71 V.

<!-- cm_steps begin -->
From make characterise: signoff sim of the offset bench (30 mismatch samples a point, 0.6 us reset) at ss, -40 C, 1.71 V, on the extracted amp_core with the other blocks as schematics. Runs in build/characterise/step_up (revision 6bd8e91), build/characterise/step_down (revision 6bd8e91).

| Source common mode (V) | Step (V) | Reset (us) | Samples | Mean (mV) | Largest sample (mV) | 3 sigma about the mean (mV) | Offset |
|---|---|---|---|---|---|---|---|
| 0.3 | +1.2 | 0.6 | 30 | -0.00364 | -0.225 | 0.339 | met |
| 1.5 | -1.2 | 0.6 | 30 | -0.00136 | 0.235 | 0.329 | met |
<!-- cm_steps end -->

## Supply and common-mode rejection

The rejection bench applies a ripple to the supply (the channel and its phase buffers alike) and then to the source common mode, in the hold with the held nodes tied as in the ac bench, and refers the differential output to the input by the differential gain at the same frequency. The figures are .ac results over 10 mismatch samples a corner, quoted for 30 mV of ripple.

<!-- rejection begin -->
From make characterise-rejection: signoff sim of the rejection bench (.ac in the hold state with the held nodes tied, 10 mismatch samples a corner) on the extracted amp_core with the other blocks as schematics. Runs: build/characterise/rejection_tt at 6bd8e91 with uncommitted changes, build/characterise/rejection_ff at 6bd8e91 with uncommitted changes. The uncommitted changes were to documents only.

| Figure | Corner | 100 kHz | 1 MHz | 10 MHz | Unit |
|---|---|---|---|---|---|
| PSRR, least of 10 | tt 27 C 1.8 V | 70.9 | 70.6 | 63.5 | dB |
| PSRR, median of 10 | tt 27 C 1.8 V | 73.7 | 73.3 | 66.5 | dB |
| Input-referred ripple for 30 mV on vdd, largest of 10 | tt 27 C 1.8 V | 8.5 | 8.9 | 20.0 | uV peak |
| CMRR, least of 10 | tt 27 C 1.8 V | 41.4 | 41.5 | 41.8 | dB |
| CMRR, median of 10 | tt 27 C 1.8 V | 47.3 | 47.2 | 45.5 | dB |
| Input-referred ripple for 30 mV of source common mode, largest of 10 | tt 27 C 1.8 V | 254.0 | 253.8 | 244.4 | uV peak |
| Output common mode per volt on vdd | tt 27 C 1.8 V | 0.538 | 0.509 | 0.142 | V/V |
| PSRR, least of 10 | ff 85 C 1.89 V | 69.9 | 69.2 | 64.1 | dB |
| PSRR, median of 10 | ff 85 C 1.89 V | 72.6 | 72.3 | 66.1 | dB |
| Input-referred ripple for 30 mV on vdd, largest of 10 | ff 85 C 1.89 V | 9.6 | 10.4 | 18.7 | uV peak |
| CMRR, least of 10 | ff 85 C 1.89 V | 41.5 | 41.5 | 42.0 | dB |
| CMRR, median of 10 | ff 85 C 1.89 V | 47.3 | 47.3 | 45.8 | dB |
| Input-referred ripple for 30 mV of source common mode, largest of 10 | ff 85 C 1.89 V | 253.9 | 253.7 | 239.6 | uV peak |
| Output common mode per volt on vdd | ff 85 C 1.89 V | 0.542 | 0.524 | 0.120 | V/V |
<!-- rejection end -->

The supply rejection is 69 dB or more up to 1 MHz and 63 dB or more at 10 MHz, so 30 mV of supply ripple appears as at most 10 uV (1 MHz) and 20 uV (10 MHz) at the input. It is set by the mismatch of the two paths. The common-mode rejection is 41 to 47 dB, which puts up to 0.25 mV at the input for 30 mV of source common mode. The transconductor has no tail, so a common-mode input moves the current of both sides, and only the difference of their G_m (the matching of the input devices and of R_S) reaches the output. The mixer's common mode should therefore be kept quiet within the beat band, because a common-mode tone there shows up as a differential spur about 41 dB down.

The output common mode follows vdd at about 0.51 V per volt up to 1 MHz, because it is set to vdd/2 from a divider of the supply. Above the vref amplifier's bandwidth it follows less (0.12 to 0.14 V per volt at 10 MHz). An ADC that takes its common mode from vdd/2 sees the two move together.

## Sequencer timing

![Sequencer phases through a chirp reset](sequencer_timing.png)

The sequencer brings chirp_rst into the clock domain through two flops, so every phase follows an edge of chirp_rst by a whole number of clocks. The table counts the rising edges of clk after the chirp_rst edge, the first edge after it being 1.

| Event | clk edge | phi1a | phi1 | phi2 | valid |
|---|---|---|---|---|---|
| chirp_rst rises, hold ends | 3 | 0 | 0 | 0 | 0 |
| sample starts | 4 | 1 | 1 | 0 | 0 |
| chirp_rst falls, S_IN opens | 3 | 0 | 1 | 0 | 0 |
| S_OUT opens | 6 | 0 | 0 | 0 | 0 |
| hold starts | 7 | 0 | 0 | 1 | 0 |
| output valid | 23 | 0 | 0 | 1 | 1 |

The edge numbers are read from the RTL, and the co-simulated phases of the offset bench agree (with a 0.3 us reset ending at 0.7037 us, phi1 fell at 0.806 us, on edge 6). phi2 and valid fall together, and phi1a and phi1 rise one clock later, so the phases never overlap. After the reset, phi1a falls first, phi1 three clocks later and phi2 one clock after that. valid rises 16 clocks after phi2, which is 0.44 to 0.46 us after chirp_rst falls. For the nominal 0.6 us reset this is 1.04 to 1.06 us after the reset starts, later than the 1.0 us at which the settling row holds the output within 5 mV.

While rst_n is low the sequencer holds the sample state (phi1a and phi1 high, phi2 and valid low), so the analog loops are closed from power-up. When rst_n is released, the sequencer runs one release sequence, but valid stays low until the first complete chirp reset, because the sample that the release leaves behind holds whatever the input carried at that moment. A reset is complete once the synchronised chirp_rst is still high on a clock edge after phi1a and phi1 have risen, which from the hold takes a pulse seen for three clocks. A chirp_rst that rises during a release sequence returns the sequencer to the sample state. A pulse that the synchroniser sees for one clock only drops phi2 for 0.1 us and valid for 0.42 us without taking a sample, and the held correction stays. A pulse seen for two clocks closes S_IN for one clock and S_OUT for four, and valid rises 16 clocks after phi2 as after a full reset. Every phase is a flop output, so no pulse glitches a phase.

### Gain mode

gain_sel passes a two-flop synchroniser of its own, and gain_hi loads it on the clock edge on which phi1a rises (edge 4 above). gain_hi then holds through the release and the whole chirp. The picture above shows a change of mode: gain_sel rises four clocks before chirp_rst, and gain_hi follows with phi1a. A gain_sel that is stable 3 clocks (60 ns) before chirp_rst rises is taken at that reset. A change closer to the reset than that may land at this reset or the next, and a change later in the reset, in the release or in the chirp takes effect at the next reset. rst_n low selects the 18 dB mode. The self-checking testbench covers each of these cases, one clock either side of the setup time included, and a mode change at every reset over several chirps.

Changing the mode in the hold would leave the offset that C_OUT stores, about 3.8 mV input-referred before auto-zero, multiplied by the change of gain at the output (about 90 mV), which is why the sequencer takes the mode only at a reset.

## Application notes

### The reset interval must be quiet

The sample is a point sample. Whatever the input carries when S_IN and then S_OUT open is stored as offset and subtracted from the whole chirp that follows. A tone of amplitude a at the input at that instant is stored as up to a of input-referred offset (up to a times the gain at the output), depending on its phase. For example, a leftover beat tone of 1 mV at the end of the reset uses up the whole 1 mV offset limit. The mixer's DC, its self-mixing and any slow common-mode drift are what the reset is for, and they may be present.

Note that the quiet interval ends when S_OUT opens, not when chirp_rst falls. S_OUT opens 5 to 6 clocks (0.10 to 0.12 us) after chirp_rst falls, and a tone that starts before then passes the transconductor and the OTA and is stored on C_OUT. The model's frame run (`make frame` with the tone moved, typical parameters, 10 mV tone, no sampled noise) shows the size of it:

| Tone start after chirp_rst falls | Residual, input-referred |
|---|---|
| 0 ns | -7.48 mV |
| 100 ns | -25 uV |
| 200 ns | -0.15 uV |

The chirp and any tone must therefore be off from the start of chirp_rst until at least 0.16 us after it falls, which the sequencer's testbench also uses.

### What valid means

Once a complete reset since rst_n has been seen (Sequencer timing), valid rises 16 clocks after phi2 in every hold, however short the reset before it. After a reset of 0.3 us or more the output has then settled to within 5 mV of its held value (the settling row). A shorter chirp_rst pulse that the synchroniser sees for two clocks or more takes a partial sample, and valid still rises, so the system must discard the chirp that follows a reset shorter than 0.3 us. At every point of the characterisation grid the driver outputs were inside that band before valid rose. It falls within three clocks of the next chirp_rst. valid says nothing about the input: a tone present at the sample, or a mixer whose DC changed during the chirp, is not flagged.

### Overload in the chirp

An input larger than full scale (0.8 Vppd at the output is reached at about 25 mV per side) drives the OTA out of its loop. Each side has an output limiter that pulls its OTA output down as soon as that side's held node, the driver gate on C_OUT, reaches vdd. The held node then stays near the rail, S_OUT stays off and the charge on C_OUT is kept, so the correction stored in the reset survives the overload. The driver output on the rising side stays about one follower vgs below vdd for the rest of the overload, and the other side goes low. C_IN is unharmed because the gates only follow the input through C_IN.

Once the overload ends the channel returns to its held state. For steps of 100 and 300 mV per side of both signs, a 2 MHz burst of 200 mV per side and a 20 MHz burst of 300 mV per side, each held for 3 us and all six in one chirp, the held offset moves by 0.009 mV at most, input-referred, and the output common mode is within 15 mV of vdd/2 1 us after each end, in either mode (own rows overload_shift and overload_cm, every corner and end, whole run of 45a2fa0). valid stays high through the overload, because the sequencer cannot see it. The samples taken during the overload are clipped and must be discarded by the system. As an overload starts, and in each cycle of a burst, a held node passes vdd before its limiter takes over, by up to 0.44 V at ss -40 C 1.71 V. The 20 MHz burst keeps a held node more than 0.1 V above vdd for up to 809 ns of its 3 us in the 18 dB mode and 785 ns in the 30 dB mode (ss -40 C 1.71 V). S_OUT stays below its threshold through it.

### Common-mode steps of the mixer

A step of the source common mode anywhere within 0.3 to 1.5 V, taken before a reset, is recovered by one nominal 0.6 us reset. The vgb buffer pulls the 40 pF of transconductor gates back within 0.13 us at ss -40 C 1.71 V, and the output common mode after steps of -1.2, -0.6, +0.6 and +1.2 V taken 0.2 us before the reset is within 16 mV of vdd/2 in the 18 dB mode and within 38 mV in the 30 dB mode, with the gain of the next hold at 17.51 to 18.23 dB, the 30 dB mode read on the 18 dB scale (own rows cm_step_cm, cm_step_settle and cm_step_gain, every corner and end, whole run of 45a2fa0). The offset after the two 1.2 V steps is in the table above.

### First reset after power-up and after the mixer powers up

C_IN takes the mixer's DC and common mode only while S_IN is closed, that is, in a reset or while rst_n is low. After power-up valid stays low until the first complete chirp reset. When the mixer powers up, or its DC or common mode moves for another reason, while the channel is in the hold, the step reaches the transconductor gates through C_IN and can push the channel out of its range until the next reset. The first chirp after either event must therefore follow a full reset that starts after the mixer has settled, before its data is used. The nominal 0.6 us reset recovers any common-mode step within 0.3 to 1.5 V (see Common-mode steps of the mixer, above), and the shortest reset of 0.3 us recovers steps of up to 300 mV within the offset limit. valid does not know about the mixer, so the system must discard that chirp itself.

## Frame record from the model

![Residual of each chirp in a frame](frame_residuals.png)

`make frame` runs the sequencer's RTL and the real-number model of the channel, with its typical parameters from the model bench, over a frame of 64 chirps of 100 us, each after a quiet 0.6 us reset. The mixer's differential DC steps from 10 to 24 mV in 2 mV steps and back every eighth chirp, its common mode moves by 5 mV a chirp, and a 10 mV beat tone at 2 MHz runs from 0.2 us after each reset ends. Each sample freezes 20 uV rms of input-referred noise (a seeded estimate of kT/C on C_IN and C_OUT and of the chain's wideband noise through R_B, because no ngspice transient carries noise). gain_sel changes in the middle of every fourth chirp, so 32 chirps run in each mode, and each mode change takes effect at the next reset. The residual DC of each chirp, with the tone averaged out over whole periods, is 21 uV rms and 56 uV at worst, and it does not follow the mixer's DC or the mode. The tone sees 18.09 dB in every chirp of the 18 dB mode and 29.93 dB in every chirp of the 30 dB mode (`make frame` at 5f61832, whose 30 dB parameters come from a model bench run on the schematic at tt). The model has no common-mode path, so the common-mode steps test nothing here, and the offset and droop rows, not this record, give the channel's mismatch and leakage.

## Layout

![Layout of amp_core](amp_core_layout.png)

amp_core is 384 by 447 um. The C_IN array (25 + 25 units of 20 um in whole columns inside a ring of dummies) fills the lower half, with the S_IN switches below it. C_OUT (3 + 3 units of 18 um) sits above it with S_OUT and R_B on each side, and the OTA, with its common-centroid input pair, is on top, with an output limiter on each side of it. The picture is made by `make layout-png`.

## Making this datasheet

| Command | What it runs | Writes |
|---|---|---|
| `make datasheet` | datasheet_ac at tt, ss and ff, datasheet_noise at tt, offset at tt 27 C 1.8 V with 30 samples | doc/datasheet_ac.png, doc/datasheet_noise.png, doc/datasheet_offset.png |
| `make datasheet-typical` | every bench of the table at tt 1.8 V 27 C, and droop at tt 85 C | build/datasheet/typical, build/datasheet/droop_tt |
| `make datasheet-table RUN=build/signoff/frame_null` | nothing, it reads a whole sign-off run and the typical runs | the electrical characteristics above |
| `make characterise` | offset (30 samples a point) and settle over the reset-length and common-mode grid at ss -40 C 1.71 V | the reset-length table above, build/characterise/characterisation.csv |
| `make characterise-steps` | offset (30 samples a point) after the +1.2 V and -1.2 V source common-mode steps at ss -40 C 1.71 V | the common-mode step table above, build/characterise/steps.csv |
| `make characterise-rejection` | the rejection bench (.ac, 10 samples a corner) at tt 27 C 1.8 V and ff 85 C 1.89 V | the rejection table above |
