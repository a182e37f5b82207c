# FRAME-NULL

FRAME-NULL is an auto-zeroed baseband amplifier for one I or Q channel of a D-band FMCW radar receiver, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C). It takes the differential output of a Gilbert-cell mixer with a 500 ohm load per side, gives 18 or 30 dB of gain over more than 20 MHz, and drives the channel's ADC (1 pF per side). In each chirp's reset interval it stores the DC of the whole path on MIM capacitors, the mixer's self-mixing included, and holds that correction through the next chirp.

```
            C_IN               transconductor          OTA with R2 (TIA)          C_OUT                driver
 mixer ---||---+--> [ NMOS pair, R_S, R_L, CM loop ] ==> [ Miller + CT-CMFB ] ---||---+--> [ LVT followers ] --> ADC
 500 ohm       |                                          summing node = vcm1         |                     1 pF/side
 per side   S_IN (phi1a)                                                       R_B + S_OUT (phi1)
               |                                                                      |
              vgb <-- bias: constant-gm core, vgb buffer, mirrors of the 10 uA reference --> vref, vcm1
                    sequencer (50 MHz): phi1a, phi1, gain_hi (from gain_sel), phi2, valid
```

The gain is a ratio of like parts, A = G_m R2 times the two capacitive dividers times the follower gain, with G_m = (x/(1+x))/R_S. A constant-gm core holds x = gm R_S near 1.37 over process and temperature, and R_S is made of the same res_high_po unit as R2. In the reset, S_IN ties the transconductor gates to vgb and S_OUT ties the driver gates to vref through R_B. The sequencer opens S_IN first and S_OUT three clocks later, so the output sample takes in the charge that S_IN left on C_IN.

The channel is built to survive what a radar does to it. An overload in the chirp drives the OTA towards its rail and would lift the held driver gates above vdd, where S_OUT would drain them, so each side has an output limiter that pulls its OTA output down once its held node reaches vdd, and S_OUT's PMOS is a high-Vt device. A step of the mixer's common mode before a reset is pulled back within the nominal 0.6 us reset, because the vgb buffer boosts its own tail on a large error, vref has a stiffer amplifier and the transconductor's common-mode sense can drive twice the current into its loop.

The 30 dB mode serves the far targets of the radar, whose beat frequencies are the highest, so it keeps the whole 20 MHz and every row of the 18 dB mode. R2 is four equal sections a side, each of four units with its share of C2 across it, and in the 18 dB mode an LVT switch at the summing node shorts three of them. The 30 dB mode opens the switch, R2 grows four times with R2 C2 unchanged, and the gain rises by 11.8 dB (12.04 dB in the ratio, less the loop gain that the mode gives up). The Miller capacitor is split so that the 30 dB mode keeps its bandwidth, and the OTA's CMFB and the transconductor's common-mode sense each lose gain in that mode by a switched section of degeneration, so all three loops keep their margins. gain_sel is taken at the next chirp reset and held through the chirp, because C_OUT stores the chain's offset times the gain of the mode in which it was sampled. The datasheet gives the timing.

## Results

Every figure below comes from the whole sign-off run of the frame_null configuration that `.ci/run` made on a clean clone of revision 45a2fa0 (`signoff run signoff/frame_null.toml`, as `make test` makes it, report in build/signoff/frame_null/report.json). Rows whose deck holds amp_core simulate its extracted layout (capacitance only, from `signoff extract`), and the bias, transconductor and driver stay schematic netlists with estimated wire loads. The offset and droop rows carry mismatch on both. The worst value over the corners is given, with the point where it falls, and for rows with two limits the range. Rows of the 30 dB mode come from the same runs as the 18 dB rows above them, in a second analysis or after a second reset. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high resistors and capacitors) and ff (1.89 V, 85 C, low resistors and capacitors), and each row runs every corner at both temperature ends (-40 and 85 C) and both supply ends (1.71 and 1.89 V) unless the table says otherwise. signoff's own table labels these rows "met on the schematic", because three of the four blocks are schematics; the cells.spice of each run folder holds the extracted amp_core.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Gain at 1 MHz, 500 ohm source, 1 pF load | 16.5 to 19.5 dB | 17.76 to 18.22 dB | worst at ff 85 C 1.71 V | ac |
| Gain at 1 MHz, 30 dB mode | 28.5 to 31.5 dB | 29.51 to 30.06 dB | worst at ff 85 C 1.71 V | ac |
| Gain step between the modes at 1 MHz (own row) | 11.5 to 12.5 dB | 11.75 to 11.85 dB | worst at ff 85 C 1.71 V | ac |
| -3 dB bandwidth | 20 MHz or more (stretch 30) | 33.6 MHz | ss 85 C 1.71 V | ac |
| -3 dB bandwidth, 30 dB mode | 20 MHz or more | 28.9 MHz | ss 85 C 1.71 V | ac |
| Input-referred offset after auto-zero, 3 sigma of 30, both temperatures | 1.0 mV | 0.42 mV | ff 85 C | offset |
| Same, 30 dB mode (same runs, second reset) | 1.0 mV | 0.11 mV | ff 85 C | offset |
| Offset before auto-zero, 3 sigma of 30, same runs (reported) | none | -3.45 to 3.36 mV | over the six points | offset |
| Output settling 1.0 us after a 0.6 us reset starts | 5 mV | 0.005 mV | ss -40 C 1.89 V | settle |
| Same, 30 dB mode | 5 mV | 0.005 mV | ff 85 C 1.89 V | settle |
| Droop of the held offset over 100 us at 85 C, 10 samples | 1 mV | 0.0003 mV | ff 85 C | droop |
| Input-referred noise at 1 MHz, .noise estimate | 10 nV/rtHz | 8.60 nV/rtHz | ss 85 C 1.71 V | noise |
| Same, 30 dB mode | 10 nV/rtHz | 8.19 nV/rtHz | ss 85 C 1.71 V | noise |
| Power, tt only | 6 mW | 4.63 mW | tt | power |
| HD3 at 0.8 Vppd and 2 MHz (stretch), tt only | -45 dBc | -67.9 dBc | tt | hd3 |
| Same, 30 dB mode (stretch), tt only | -45 dBc | -74.1 dBc | tt | hd3 |
| Beat tone through the whole channel with its sequencer, tt only | 16.5 to 19.5 dB | 18.03 dB | tt | channel |
| Tone after auto-zero, every corner | 16.5 to 19.5 dB | 17.74 to 18.21 dB | worst at ff -40 C 1.71 V | channel |
| Same, 30 dB mode selected through gain_sel | 28.5 to 31.5 dB | 29.50 to 30.03 dB | worst at ff 85 C 1.71 V | channel |
| Residual of a nulled 10 mV DC step, input-referred | 1 mV | 0.0004 mV | ff -40 C 1.71 V | channel |
| Same, 30 dB mode | 1 mV | 0.0002 mV | ss -40 C 1.89 V | channel |
| Phase margin, OTA differential loop (worse state) | 60 deg | 83.5 deg | ff 85 C 1.89 V | stability |
| Same, 30 dB mode | 60 deg | 72.9 deg | ss -40 C 1.89 V | stability |
| Phase margin, OTA CMFB | 45 deg | 55.0 deg | ff -40 C 1.71 V | stability |
| Same, 30 dB mode | 45 deg | 68.7 deg | ff 85 C 1.71 V | stability |
| Phase margin, transconductor CM loop | 45 deg | 54.1 deg | ss -40 C 1.89 V | stability |
| Same, 30 dB mode | 45 deg | 52.5 deg | ss -40 C 1.71 V | stability |
| Worst common-mode error after start-up | 100 mV | 41.0 mV | ss -40 C 1.71 V | startup |
| Tone gain in the first hold after start-up (own row) | 16.5 to 19.5 dB | 17.74 to 18.21 dB | worst at ff -40 C 1.71 V | startup |
| Common-mode kicks of 20 uA to 1 mA, settling to 1 mV, both modes (own row) | 1 us | 0.20 us | ss 85 C 1.71 V | cm_kick |
| Common-mode kicks, peak to peak of the last 100 ns, both modes (own row) | 0.05 mV | 0.016 mV | ss 85 C 1.89 V | cm_kick |
| Held offset shift across each of six 3 us overloads of up to 300 mV per side, a 20 MHz burst among them, input-referred, both modes (own row) | 1 mV | 0.0087 mV | tt -40 C 1.89 V | overload |
| Output common mode 1 us after each overload, against vdd/2, both modes (own row) | 100 mV | 14.9 mV | ss -40 C 1.71 V | overload |
| Output common mode after a source common-mode step of up to 1.2 V before a 0.6 us reset, against vdd/2, both modes (own row) | 100 mV | 37.7 mV | ss -40 C 1.71 V | cm_step |
| Differential settling 1.0 us after that reset starts, both modes (own row) | 5 mV | 0.0028 mV | ss -40 C 1.89 V | cm_step |
| Gain in the hold after the step, 30 dB mode read on the 18 dB scale (own row) | 16.5 to 19.5 dB | 17.51 to 18.23 dB | worst at ff 85 C 1.71 V | cm_step |
| Real-number model against the transistors, bandwidth error | 10 % | -1.92 to -1.47 % | worst at ff | model |
| Same, 30 dB mode (own row) | 10 % | -0.30 to 1.34 % | worst at ss | model |
| Sequencer's self-checking bench around the model, failed checks | 0 | 0 |  | sequencer |
| Reset test in Icarus, unknown outputs after reset | 0 | 0 |  | sequencer |
| Sequencer through the stock OpenROAD flow, routing violations | 0 | 0 |  | flow |
| Sequencer setup slack, slow and fast Liberty, 5 % derate | 0 ns or more | 13.40 ns | slow | flow |
| Sequencer hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 0.108 ns | fast | flow |

The six rows of the I/Q pair are locked but not built yet. They stand in signoff/pending, and the run prints them as not measured.

The drawn core has a configuration of its own, signoff/amp_core.toml, which checks its layout (zero DRC errors in KLayout's deck and in Magic's full rules, and an LVS match) and holds one row on the extracted core: the OTA's differential phase margin through R2, at least 60 degrees, the worse of both modes, is 72.9 degrees at ss -40 C 1.89 V in the 30 dB mode (core_loop bench, the channel's other blocks as schematic loads, whole run of 45a2fa0). The cell is 384 by 563 um.

The figures that rest on a held node (offset, droop, settling, the channel's null and tone, the overload shifts, the common-mode step rows, start-up and HD3, in both modes) were checked against the time step at each bench's worst corner: `make convergence` reruns each bench there with a quarter of its largest step and reltol 1e-5, and all 47 figures moved by less than a tenth of their distance to the limit, and every held offset by less than 0.05 mV (table in the design notes, run of e048989, overload at two points). The overload bench runs at reltol 1e-5 for that reason, because at 1e-3 its 20 MHz burst read 0.40 mV of integration error (ff 85 C 1.71 V). In that burst a held node spends up to 809 ns of the 3 us more than 0.1 V above vdd in the 18 dB mode and 785 ns in the 30 dB mode (ss -40 C 1.71 V), while S_OUT stays below its threshold and the held offset moves by microvolts. The channel bench writes fifteen digits since a first convergence run of 45a2fa0, in which its tight run printed two time points alike and gave no figure; the revision that fixed it, e048989, changes nothing else.

The residual and settling figures are small because the extracted core is nearly symmetric outside the mismatch runs. The settle bench also prints when each output enters its 5 mV band for good: at ss -40 C 1.71 V the driver outputs by 0.13 us after the reset starts and the OTA outputs by 0.10 us in the 18 dB mode, and both by 0.65 us in the 30 dB mode (the difference by 0.26 us), against the 1.0 us of the row (whole run of 45a2fa0). The noise figure is an estimate from .noise in the hold state, with the held nodes tied through noiseless 100 Mohm resistors, because ngspice has no periodic noise analysis.

The real-number model (model/channel_model.sv) holds the gain as the product of its block gains in each mode, six poles (the source, the transconductor, the core's real pole and its pair, and the driver), the two storages as phi1a and phi1 drive them, the residual offset and the droop. Its signals are `real`, and each pole is stepped every STEP_NS by its exact discrete update. The model bench simulates, at each corner, the transconductor's G_m into a virtual ground, the extracted core's transimpedance with its real loads, the C_IN and C_OUT dividers and the driver into 1 pF, fits their poles, runs the model in Icarus and compares its bandwidth with the channel's .ac on the same netlists. At tt the model gives 42.77 MHz against 43.40 MHz and 18.04 dB against 18.04 dB in the 18 dB mode, and 38.08 MHz against 37.85 MHz and 29.86 dB against 29.87 dB in the 30 dB mode (whole run of 45a2fa0). The core's poles come from block runs in each mode, and gain_hi selects them.96 MHz and 18.09 dB against 18.10 dB. The datasheet (doc/datasheet.md) gives the model's record of a 64-chirp frame.

The sequencer (rtl/sequencer.sv) waits after rst_n for the first complete chirp reset before it raises valid, so a sample taken at rst_n's own release is never flagged valid. gain_hi loads the synchronised gain_sel on the clock on which phi1a rises and holds it until the next reset. Its self-checking testbench runs the model through the nominal reset, resets of one and two clocks, a long reset, resets during the release, back-to-back resets, rst_n low mid-chirp and reset edges on clock edges, and through changes of gain_sel in the chirp, in the reset, in the release, one clock either side of its three-clock setup time, with rst_n low and at every reset for six chirps and checks the phase order and counts at every clock edge, and the null and the tone gain at the gain of the mode after each reset. The stock OpenROAD flow places and routes it on sky130hd in a 60 by 60 um die (41 cells, 13 flops), with the slow and fast Liberty, a 5 % derate and a 0.1 ns hold margin, and the flow bench times the routed netlist with OpenSTA at each corner with that corner's Liberty alone. `make gate-sim` runs both testbenches on the routed netlist with the kit's functional cell models (0 failed checks and 0 unknown outputs, with unit delays and no SDF).

![Channel at tt through a reset and a 2 MHz tone](doc/channel_tt.png)

The picture is made by `make channel-plot` from the channel bench at tt, on the extracted amp_core with the other blocks as schematics. A 10 mV DC step reaches the output until the reset at 0.4 us nulls it, and the 2 MHz tone that starts at 2.2 us comes out 18.0 dB larger. gain_sel then rises, and after the second reset a tone of a quarter of the amplitude comes out 29.8 dB larger in the 30 dB mode (revision 45a2fa0).

![Layout of amp_core](doc/amp_core_layout.png)

The layout picture is made by `make layout-png`. The C_IN array (25 + 25 units of 20 um in whole columns inside a ring of dummies) fills the lower half, with the S_IN switches and their driver below it. C_OUT (3 + 3 units of 18 um, also ringed) sits above it with S_OUT and R_B on each side, and above C_OUT sits the gain-mode block: C2 in two rows of six units (the four sections of each side on a common centroid, dummy columns at the ends), R2 in one row of 36 units with the two sides interleaved and mirrored and the mode switches in their isolated p-wells at its ends, and a row of the switched Miller capacitors, their gates, the inverters and the CMFB's switched degeneration. The OTA, with its common-centroid input pair and its guard ring, is on top, mirrored about the vertical axis. The two output limiters sit left and right of the OTA, each over the met3 lines of its nets, and reach the dp (dn) spine and the op (on) bus.

## Running it

Two commands do all the set-up that a fresh machine needs and run the work. The first draws amp_core and runs the channel at the typical corner on its extracted layout, with the sequencer co-simulated, and writes a picture of its output through a reset and a 2 MHz tone to build/channel_tt.png. The second runs the tests: the pytest cases of the measurements, then `signoff run` on every configuration in signoff/ (frame_null and amp_core side by side, each into its own log in build/, printed once both have ended).

```
make channel
make test
```

The project needs these tools, which are not installed by the commands above: `signoff` (the sign-off command, whose last line is the verdict), ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout, a Python with the klayout module in `$PYTHON_EXE`, OpenROAD, OpenSTA (`sta`) and the OpenROAD flow scripts with their sky130hd platform in `$FLOW_HOME`, GNU make, Python 3 with pip, and the sky130A kit under `$PDK_ROOT`. The commands install numpy, pytest and matplotlib from PyPI. `make layout` writes build/gds/amp_core.gds from the kit's Magic device generators (layout/devices_*.tcl) and the klayout.db script layout/amp_core.py, which places the OTA cell of layout/ota_layout.py.

On this machine's 8 cores `.ci/run` on a clean clone of revision 45a2fa0, with an empty HOME, took 20.8 minutes of wall time and 136.2 CPU-minutes. amp_core ended with SIGNOFF PASS and frame_null with SIGNOFF OPEN, whose only open items are the six rows of the I/Q pair, the three blocks still to be drawn and the pair itself, each listed in signoff/pending. The overload bench (12 runs of about 4 minutes at reltol 1e-5, both modes), the cm_step bench and the 180 offset runs are the largest shares. The design notes give the table of runs and CPU seconds per bench. Every deck but the noise benches uses ngspice's KLU solver, which cut the transient benches by a fifth to a quarter, with figures that agreed with the default solver's within 0.1 % at ss -40 C 1.71 V (design notes). A 2-core machine needs roughly four times the wall time. A second clean-clone run of 16060f8, which adds fifteen digits to the channel bench's records and the documents, gave the same figures and verdicts in 23.7 minutes and 154.6 CPU-minutes, while `make crossed` still ran on two of the cores for its first five minutes.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending, which lists what is not met or not built yet with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, transconductor, ota, autozero, amp_core, driver, and the channel top |
| layout/ | the klayout.db script of amp_core, its OTA cell and the Magic scripts of its device cells |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the channel and the testbench of its 64-chirp frame |
| tb/ | the sequencer's self-checking testbench around the model, and its reset test |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | the ngspice benches of the rows, and the fixtures they share |
| measure/ | the Python measurements that the benches' post scripts and command benches run |
| tests/ | pytest cases of the measurements, on waveforms of known answer in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations of the channel and of the drawn core, their locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review table and plots |
| mk/ | make targets of the model, the sequencer and its flow, the datasheet, the rejection characterisation and the crossed corners |
| corners/ | the configuration of the crossed corners, run outside CI |

Runs too long for CI, and the design aids, are make targets whose results are recorded in the datasheet or the design notes:

| Target | What it does |
|---|---|
| `make headroom` | vdd minus vref and vds minus vdsat of every transistor on the schematic at ss -40 C and ff 85 C, both at 1.71 V |
| `make frame` | a frame of 64 chirps through the sequencer and the model, with gain_sel changed mid-chirp every fourth chirp, a drifting mixer DC and a beat tone, and the residual of each chirp |
| `make model-corners` | the model bench at tt, ss and ff |
| `make gate-sim` | the flow, then the sequencer's testbench and reset test on the routed netlist |
| `make sequencer-timing` | the timing diagram of the sequencer through a reset that changes the mode |
| `make datasheet`, `make datasheet-typical`, `make datasheet-table RUN=...` | the datasheet's plots, its typical runs and its table of electrical characteristics from a whole sign-off run |
| `make characterise` | offset and settling against reset length and input common-mode step at ss -40 C 1.71 V, and the two targets below |
| `make characterise-steps` | offset over 30 mismatch samples after source common-mode steps of +1.2 and -1.2 V before a nominal reset, ss -40 C 1.71 V |
| `make characterise-rejection` | supply and source common-mode rejection at 100 kHz, 1 MHz and 10 MHz over 10 mismatch samples at tt and ff 85 C 1.89 V (rejection bench) |
| `python3 -m measure.cputime build/signoff/frame_null` | runs and CPU seconds per bench of a whole run, from its run folders |
| `make convergence` | each transient bench whose figure rests on C_IN or C_OUT at its worst corner, with its own settings and with a quarter of its largest step and reltol 1e-5, into a table in the design notes |
| `make crossed` | the short benches at crossed corners (corners/crossed.toml): ss transistors with low passives, ff with high passives, sf and fs, each at both supply and temperature ends |

The planted faults are patches in tests/faults/ that `signoff run` applies to a copy, each caught by a row:

| Fault | Caught by |
|---|---|
| the transconductor's CM compensation capacitor left out | stability_gm_cm (stability bench) |
| R_S drawn as 9 units in place of 19, which moves the model's G_m and the gain | beat_tone (channel bench at tt, 12.66 dB) |
| one C_IN column wired to the other side | amp_core's LVS |
| phi1 released one clock late, its count compared with <= where < is meant | logic_bench (sequencer bench) |
| gain_hi loaded from gain_sel on every clock, not only as phi1a rises | logic_bench (sequencer bench) |
