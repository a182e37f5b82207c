# FRAME-NULL

FRAME-NULL is an auto-zeroed baseband amplifier for one I or Q channel of a D-band FMCW radar receiver, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C). It takes the differential output of a Gilbert-cell mixer with a 500 ohm load per side, gives 18 dB of gain over more than 20 MHz, and drives the channel's ADC (1 pF per side). In each chirp's reset interval it stores the DC of the whole path on MIM capacitors, the mixer's self-mixing included, and holds that correction through the next chirp.

```
            C_IN               transconductor          OTA with R2 (TIA)          C_OUT                driver
 mixer ---||---+--> [ NMOS pair, R_S, R_L, CM loop ] ==> [ Miller + CT-CMFB ] ---||---+--> [ LVT followers ] --> ADC
 500 ohm       |                                          summing node = vcm1         |                     1 pF/side
 per side   S_IN (phi1a)                                                       R_B + S_OUT (phi1)
               |                                                                      |
              vgb <-- bias: constant-gm core, vgb buffer, mirrors of the 10 uA reference --> vref, vcm1
                                  sequencer (50 MHz): phi1a, phi1, phi2, valid
```

The gain is a ratio of like parts, A = G_m R2 times the two capacitive dividers times the follower gain, with G_m = (x/(1+x))/R_S. A constant-gm core holds x = gm R_S near 1.37 over process and temperature, and R_S is made of the same res_high_po unit as R2. In the reset, S_IN ties the transconductor gates to vgb and S_OUT ties the driver gates to vref through R_B. The sequencer opens S_IN first and S_OUT three clocks later, so the output sample takes in the charge that S_IN left on C_IN.

## Results

Every figure below comes from the whole sign-off run that `make test` makes (`signoff run signoff/frame_null.toml`, report in build/signoff/frame_null/report.json), on the schematic netlists of the four cells with estimated wire loads. The worst value over the corners is given, with the point where it falls. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high resistors and capacitors) and ff (1.89 V, 85 C, low resistors and capacitors), and rows marked with both temperatures run each corner at -40 and 85 C. No layout is drawn yet, so no figure comes from an extracted netlist, and the model is not built.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Gain at 1 MHz, 500 ohm source, 1 pF load | 16.5 to 19.5 dB | 18.31 to 18.56 dB | ff -40 C to ss 85 C | ac |
| -3 dB bandwidth | 20 MHz or more (stretch 30) | 36.9 MHz | ss 85 C | ac |
| Input-referred offset after auto-zero, 3 sigma of 30 | 1.0 mV | 0.40 mV | ff | offset |
| Offset before auto-zero, 3 sigma of 30 (reported) | none | 5.2 mV | ff | offset |
| Output settling 1.0 us after a 0.6 us reset starts | 5 mV | 0.0004 mV | ss 85 C | settle |
| Droop of the held offset over 100 us at 85 C, 10 samples | 1 mV | 0.0007 mV | ff 85 C | droop |
| Input-referred noise at 1 MHz, .noise estimate | 10 nV/rtHz | 8.27 nV/rtHz | ss 85 C | noise |
| Power | 6 mW | 4.32 mW | tt | power |
| HD3 at 0.8 Vppd and 2 MHz (stretch) | -45 dBc | -69.1 dBc | tt | hd3 |
| Beat tone through the whole channel with its sequencer | 16.5 to 19.5 dB | 18.46 dB | tt | channel |
| Tone after auto-zero, every corner | 16.5 to 19.5 dB | 18.29 to 18.55 dB | ff -40 C to ss 85 C | channel |
| Residual of a nulled 10 mV DC step, input-referred | 1 mV | 0.000002 mV | ss 85 C | channel |
| Phase margin, OTA differential loop (worse state) | 60 deg | 87.7 deg | ff -40 C | stability |
| Phase margin, OTA CMFB | 45 deg | 48.9 deg | ff -40 C | stability |
| Phase margin, transconductor CM loop | 45 deg | 47.6 deg | ss -40 C | stability |
| Worst common-mode error after start-up | 100 mV | 19.8 mV | ff 85 C | startup |
| Tone gain in the first hold after start-up (own row) | 16.5 to 19.5 dB | 18.29 to 18.55 dB | ff -40 C to ss 85 C | startup |
| Model against transistors, bandwidth | 10 % | not built yet | | model |
| Sequencer bench, reset test, flow and slack | 0 failures, no negative slack | not built yet | | sequencer, flow |

The residual and settling figures are tiny because the schematic is symmetric outside the mismatch runs. The offset and droop rows carry the mismatch. The noise figure is an estimate from .noise in the hold state, with the held nodes tied through noiseless 100 Mohm resistors, because ngspice has no periodic noise analysis.

![Channel at tt through a reset and a 2 MHz tone](doc/channel_tt.png)

The picture is made by `make channel` from the channel bench at tt on the schematic. A 10 mV DC step reaches the output until the reset at 0.4 us nulls it, and the 2 MHz tone that starts at 2.2 us comes out 18.5 dB larger.

## Running it

Two commands do all the set-up that a fresh machine needs and run the work. The first runs the channel at the typical corner, with the sequencer co-simulated, and writes a picture of its output through a reset and a 2 MHz tone to doc/channel_tt.png. The second runs the tests: the pytest cases of the measurements, then `signoff run` on every configuration in signoff/.

```
make channel
make test
```

The project needs these tools, which are not installed by the commands above: `signoff` (the sign-off command, whose last line is the verdict), ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, GNU make, Python 3 with pip, and the sky130A kit under `$PDK_ROOT`. The commands install numpy, pytest and matplotlib from PyPI.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending, which lists what is not met or not built yet with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, transconductor, ota, autozero, amp_core, driver, and the channel top |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the ngspice benches of the rows, and the fixtures they share |
| measure/ | the Python measurements that the benches' post scripts and command benches run |
| tests/ | pytest cases of the measurements, on waveforms of known answer in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and plots |

`make headroom` prints vdd minus vref and vds minus vdsat of every transistor at ss -40 C 1.71 V.
