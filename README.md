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

RESULTS_TABLE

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
