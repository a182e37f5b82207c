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

The channel is built to survive what a radar does to it. An overload in the chirp drives the OTA towards its rail and would lift the held driver gates above vdd, where S_OUT would drain them, so each side has an output limiter that pulls its OTA output down once its held node reaches vdd, and S_OUT's PMOS is a high-Vt device. A step of the mixer's common mode before a reset is pulled back within the nominal 0.6 us reset, because the vgb buffer boosts its own tail on a large error, vref has a stiffer amplifier and the transconductor's common-mode sense can drive twice the current into its loop.

## Results

Every figure below comes from the whole sign-off run of the frame_null configuration that `.ci/run` made on a clean clone of revision 110ecfd (`signoff run signoff/frame_null.toml`, as `make test` makes it, report in build/signoff/frame_null/report.json). Rows whose deck holds amp_core simulate its extracted layout (capacitance only, from `signoff extract`), and the bias, transconductor and driver stay schematic netlists with estimated wire loads. The offset and droop rows carry mismatch on both. The worst value over the corners is given, with the point where it falls. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high resistors and capacitors) and ff (1.89 V, 85 C, low resistors and capacitors), and each row runs every corner at both temperature ends (-40 and 85 C) and both supply ends (1.71 and 1.89 V) unless the table says otherwise. signoff's own table labels these rows "met on the schematic", because three of the four blocks are schematics; the cells.spice of each run folder holds the extracted amp_core.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Gain at 1 MHz, 500 ohm source, 1 pF load | 16.5 to 19.5 dB | 17.77 to 18.23 dB | ff 85 C 1.71 V to ss 85 C 1.89 V | ac |
| -3 dB bandwidth | 20 MHz or more (stretch 30) | 33.1 MHz | ss 85 C 1.71 V | ac |
| Input-referred offset after auto-zero, 3 sigma of 30, both temperatures | 1.0 mV | 0.34 mV | ff 85 C | offset |
| Offset before auto-zero, 3 sigma of 30, same runs (reported) | none | 4.70 mV | tt -40 C | offset |
| Output settling 1.0 us after a 0.6 us reset starts | 5 mV | 0.005 mV | ss -40 C 1.89 V | settle |
| Droop of the held offset over 100 us at 85 C, 10 samples | 1 mV | 0.0003 mV | ff 85 C | droop |
| Input-referred noise at 1 MHz, .noise estimate | 10 nV/rtHz | 8.60 nV/rtHz | ss 85 C 1.71 V | noise |
| Power, tt only | 6 mW | 4.62 mW | tt | power |
| HD3 at 0.8 Vppd and 2 MHz (stretch), tt only | -45 dBc | -67.9 dBc | tt | hd3 |
| Beat tone through the whole channel with its sequencer, tt only | 16.5 to 19.5 dB | 18.04 dB | tt | channel |
| Tone after auto-zero, every corner | 16.5 to 19.5 dB | 17.76 to 18.22 dB | ff 85 C 1.71 V to ss 85 C 1.89 V | channel |
| Residual of a nulled 10 mV DC step, input-referred | 1 mV | 0.0004 mV | ff -40 C 1.71 V | channel |
| Phase margin, OTA differential loop (worse state) | 60 deg | 91.5 deg | ff -40 C 1.89 V | stability |
| Phase margin, OTA CMFB | 45 deg | 53.7 deg | ff -40 C 1.71 V | stability |
| Phase margin, transconductor CM loop | 45 deg | 61.5 deg | ss -40 C 1.71 V | stability |
| Worst common-mode error after start-up | 100 mV | 64.3 mV | ss -40 C 1.71 V | startup |
| Tone gain in the first hold after start-up (own row) | 16.5 to 19.5 dB | 17.76 to 18.22 dB | ff 85 C 1.71 V to ss 85 C 1.89 V | startup |
| Common-mode kicks of 20 uA to 1 mA, settling to 1 mV (own row) | 1 us | 0.18 us | ss 85 C 1.89 V | cm_kick |
| Common-mode kicks, peak to peak of the last 100 ns (own row) | 0.05 mV | 0.002 mV | ff 85 C 1.89 V | cm_kick |
| Held offset shift across each of six 3 us overloads of up to 300 mV per side, a 20 MHz burst among them, input-referred (own row) | 1 mV | 0.009 mV | tt -40 C 1.89 V | overload |
| Output common mode 1 us after each overload, against vdd/2 (own row) | 100 mV | 14.8 mV | ss -40 C 1.71 V | overload |
| Output common mode after a source common-mode step of up to 1.2 V before a 0.6 us reset, against vdd/2 (own row) | 100 mV | 15.5 mV | ss -40 C 1.71 V | cm_step |
| Differential settling 1.0 us after that reset starts (own row) | 5 mV | 0.004 mV | ss -40 C 1.89 V | cm_step |
| Gain in the hold after the step (own row) | 16.5 to 19.5 dB | 17.77 to 18.24 dB | ff 85 C 1.71 V to ss 85 C 1.89 V | cm_step |
| Real-number model against the transistors, bandwidth error | 10 % | -1.9 to -1.1 % | ff to ss | model |
| Sequencer's self-checking bench around the model, failed checks | 0 | 0 | | sequencer |
| Reset test in Icarus, unknown outputs after reset | 0 | 0 | | sequencer |
| Sequencer through the stock OpenROAD flow, routing violations | 0 | 0 | | flow |
| Sequencer setup slack, slow and fast Liberty, 5 % derate | 0 ns or more | 13.37 ns | slow | flow |
| Sequencer hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 0.117 ns | fast | flow |

The eleven rows of the 30 dB mode and the six of the I/Q pair are locked but not built yet. They stand in signoff/pending, and the run prints them as not measured.

The drawn core has a configuration of its own, signoff/amp_core.toml, which checks its layout (zero DRC errors in KLayout's deck and in Magic's full rules, and an LVS match) and holds one row on the extracted core: the OTA's differential phase margin through R2, at least 60 degrees, is 91.5 degrees at ff -40 C 1.89 V (core_loop bench, the channel's other blocks as schematic loads, whole run of 110ecfd). The cell is 384 by 447 um.

The figures that rest on a held node (offset, droop, settling, the channel's null and tone, the overload shifts, the common-mode step rows, start-up and HD3) were checked against the time step at each bench's worst corner: `make convergence` reruns each bench there with a quarter of its largest step and reltol 1e-5, and every figure moved by less than a tenth of its distance to its limit, and every held offset by less than 0.05 mV (table in the design notes, run of 51715ef, overload at two points). The overload bench runs at reltol 1e-5 for that reason, because at 1e-3 its 20 MHz burst read 0.40 mV of integration error (ff 85 C 1.71 V). In that burst a held node spends up to 842 ns of the 3 us more than 0.1 V above vdd (ss -40 C 1.71 V), while S_OUT stays below its threshold and the held offset moves by microvolts.

The residual and settling figures are small because the extracted core is nearly symmetric outside the mismatch runs. The settle bench also prints when each output enters its 5 mV band for good: the driver outputs by 0.31 us after the reset starts and the OTA outputs by 0.11 us (ss -40 C), against the 1.0 us of the row. The noise figure is an estimate from .noise in the hold state, with the held nodes tied through noiseless 100 Mohm resistors, because ngspice has no periodic noise analysis.

The real-number model (model/channel_model.sv) holds the gain as the product of its block gains, six poles (the source, the transconductor, the core's real pole and its pair, and the driver), the two storages as phi1a and phi1 drive them, the residual offset and the droop. Its signals are `real`, and each pole is stepped every STEP_NS by its exact discrete update. The model bench simulates, at each corner, the transconductor's G_m into a virtual ground, the extracted core's transimpedance with its real loads, the C_IN and C_OUT dividers and the driver into 1 pF, fits their poles, runs the model in Icarus and compares its bandwidth with the channel's .ac on the same netlists. At tt the model gives 41.40 MHz against 41.96 MHz and 18.09 dB against 18.10 dB. The datasheet (doc/datasheet.md) gives the model's record of a 64-chirp frame.

The sequencer (rtl/sequencer.sv) waits after rst_n for the first complete chirp reset before it raises valid, so a sample taken at rst_n's own release is never flagged valid. Its self-checking testbench runs ten cases on the model (the nominal reset, resets of one and two clocks, a long reset, resets during the release, back-to-back resets, rst_n low mid-chirp and reset edges on clock edges) and checks the phase order and counts at every clock edge, and the null and the tone gain after each reset. The stock OpenROAD flow places and routes it on sky130hd in a 60 by 60 um die (41 cells, 13 flops), with the slow and fast Liberty, a 5 % derate and a 0.1 ns hold margin, and the flow bench times the routed netlist with OpenSTA at each corner with that corner's Liberty alone. `make gate-sim` runs both testbenches on the routed netlist with the kit's functional cell models (0 failed checks and 0 unknown outputs, with unit delays and no SDF).

![Channel at tt through a reset and a 2 MHz tone](doc/channel_tt.png)

The picture is made by `make channel-plot` from the channel bench at tt, on the extracted amp_core with the other blocks as schematics. A 10 mV DC step reaches the output until the reset at 0.4 us nulls it, and the 2 MHz tone that starts at 2.2 us comes out 18.1 dB larger.

![Layout of amp_core](doc/amp_core_layout.png)

The layout picture is made by `make layout-png`. The C_IN array (25 + 25 units of 20 um in whole columns inside a ring of dummies) fills the lower half, with the S_IN switches and their driver below it. C_OUT (3 + 3 units of 18 um, also ringed) sits above it with S_OUT and R_B on each side, and the OTA, with its common-centroid input pair and its guard ring, is on top, mirrored about the vertical axis. The two output limiters sit left and right of the OTA, each over the met3 lines of its nets, and reach the dp (dn) spine and the op (on) bus.

## Running it

Two commands do all the set-up that a fresh machine needs and run the work. The first draws amp_core and runs the channel at the typical corner on its extracted layout, with the sequencer co-simulated, and writes a picture of its output through a reset and a 2 MHz tone to build/channel_tt.png. The second runs the tests: the pytest cases of the measurements, then `signoff run` on every configuration in signoff/ (frame_null and amp_core side by side, each into its own log in build/, printed once both have ended).

```
make channel
make test
```

The project needs these tools, which are not installed by the commands above: `signoff` (the sign-off command, whose last line is the verdict), ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout, a Python with the klayout module in `$PYTHON_EXE`, OpenROAD, OpenSTA (`sta`) and the OpenROAD flow scripts with their sky130hd platform in `$FLOW_HOME`, GNU make, Python 3 with pip, and the sky130A kit under `$PDK_ROOT`. The commands install numpy, pytest and matplotlib from PyPI. `make layout` writes build/gds/amp_core.gds from the kit's Magic device generators (layout/devices_*.tcl) and the klayout.db script layout/amp_core.py, which places the OTA cell of layout/ota_layout.py.

On this machine's 8 cores `.ci/run` on a clean clone of revision 110ecfd, with an empty HOME, took 10.1 minutes of wall time and 67.9 CPU-minutes. amp_core ended with SIGNOFF PASS and frame_null with SIGNOFF OPEN, whose only open items are the rows and parts of the 30 dB mode, the three blocks still to be drawn and the I/Q pair, each listed in signoff/pending. The overload bench (12 runs of about 2 minutes at reltol 1e-5) and the 180 offset runs are the largest shares. The design notes give the table of runs and CPU seconds per bench. The machine of this run was slower than the one that timed the earlier runs: the cm_step bench of the revision before the change took 58 s at tt -40 C 1.89 V here, against a median of 28.5 s there. A 2-core machine needs roughly four times the wall time. A later clean-clone run of 821011e, which changed only a comment and the code layout of the convergence measurement and its tests, gave the same table of results and took 10.2 minutes and 66.5 CPU-minutes, with the same verdicts.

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
| `make frame` | a frame of 64 chirps through the sequencer and the model, with a drifting mixer DC and a beat tone, and the residual of each chirp |
| `make model-corners` | the model bench at tt, ss and ff |
| `make gate-sim` | the flow, then the sequencer's testbench and reset test on the routed netlist |
| `make sequencer-timing` | the timing diagram of the sequencer through a reset |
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
| R_S drawn as 9 units in place of 19, which moves the model's G_m and the gain | gain (ac bench) |
| one C_IN column wired to the other side | amp_core's LVS |
| phi1 released one clock late, its count compared with <= where < is meant | logic_bench (sequencer bench) |
