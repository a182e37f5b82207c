# Design notes: overload in the chirp

In the hold the driver gate dp sits on C_OUT and follows the OTA output, dp = vref + (op - op_sampled). An input of several times full scale drives op to its rail, so dp rises 0.3 to 0.45 V above vdd, and S_OUT's PMOS (gate and well at vdd) drains the held charge. The held offset then stays wrong for the rest of the chirp while valid is high. Each side now has an output limiter that compares its held node with vdd and pulls its OTA output down once the node reaches the rail, and S_OUT's PMOS is a high-Vt device.

## Overload bench

The overload bench runs five channels on one co-simulated sequencer. Each is nulled on 10 mV of DC and overloaded for 3 us in the hold, by steps of +100, -100, +300 and -300 mV per side and by a 2 MHz burst of 200 mV per side. Each channel reads its held offset in quiet windows before the overload and 1.0 to 1.2 us after it, refers the shift to the input with a 2.5 mV per side step at the end of the run, and reads its output common mode against vdd/2 over 0.9 to 1.1 us after the overload. The measurement checks that valid stays high from the first window to the last.

| Figure | Meaning |
|---|---|
| shift_mv | shift of the held offset, input-referred, the worst of the five cases (signed) |
| cm_mv | output common mode 1 us after the overload, off vdd/2, the worst case |
| held_margin_mv | vdd less the highest driver gate during and after the overloads (negative once a gate passes the rail) |

The same figures per case carry the case's name (shift_step_3_mv, cm_burst_5_mv and so on).

The reset comes at 0.2 us and the clock stops four cycles after valid rises. Before that the clock edges took three quarters of the time steps. One run takes 64 s of CPU (tt 27 C 1.8 V, extracted core, `signoff sim` under /usr/bin/time). Most of it is device evaluation of the five extracted cores: in a trial run at ff 85 C 1.89 V, ngspice's rusage gave 32 s of matrix loading in 49 s of analysis. Trapezoidal integration took 15 % less than Gear, and clock edges of 2 ns in place of 100 ps saved only 3 s, so the plan's 40 s is not reached.

## Limiter

Each limiter is a current comparator between the held node and vdd (autozero subcircuit, XMLR to XMLC). XMLS has its gate on dp and its source on the source of XMLR, a replica whose gate and drain are on vdd. At equal current density the two gate voltages are equal, so XMLS reaches its trip current when dp reaches vdd, at any corner and supply. Its current is mirrored one to one into 150 kohm, and once that node passes the threshold of XMLC (about 4 uA), XMLC sinks op to ground. Below the trip the mirrored current is a small fraction of a microampere, j sits near 0 V and XMLC is off, so the linear swing sees only a few femtofarads on dp and op.

XMLC must sink the whole output current of the saturated OTA, because the OTA leaves its loop in an overload. With a step held, dp settles between 75 mV below vdd (ff 85 C 1.89 V) and 25 mV above it (ss -40 C 1.71 V), and at 85 C it stays 13 mV or more below vdd (overload bench, extracted core, every corner). As an overload starts, and at each half cycle of the burst, dp overshoots before XMLC takes over, by up to 0.31 V (ss -40 C 1.71 V), and it spends at most 8 ns more than 0.1 V above vdd. The high-Vt S_OUT PMOS leaks 5 pA at dp = vdd and 0.14 nA at vdd + 0.1 V at ff 85 C (DC sweep of the device alone), so neither moves the held offset by more than a few microvolts.

## Failures met on the way

**Held offset moved by -8 mV after an overload.** The fault was reproduced on the extracted core before any change: the +100 mV step moved the held offset by -8.00 mV and the -300 mV step by +8.67 mV at tt 27 C 1.8 V, and the -300 mV step by +23.2 mV at ff 85 C 1.89 V, where the burst left the output common mode 133 mV below vdd/2. The driver gate peaked at 2.15 to 2.17 V. The same bench gives -0.0024 mV and 7.0 mV at tt 27 C 1.8 V now, and at most 0.010 mV (ff -40 C 1.89 V) and 9.9 mV (ss -40 C 1.71 V) over the twelve corner points.

**A diode across R2 can't clamp early and stay linear.** A diode from op to the summing node must carry the transconductor's overload current, up to 0.8 mA, a little above the linear peak, and carry under 0.1 uA at the peak itself. In a DC sweep of candidate devices at unit width (lvt nfet and pfet diodes, with the body at the rail or at op), the best gave 1.1 uA per um at 0.4 V at ss 85 C, so such a clamp would need hundreds of microns, and its subthreshold current at the linear peak would set HD3. The limiter therefore senses dp and turns a large device on only past the trip.

**Exponential clamps cost HD3.** A first limiter mirrored the sense current, twenty times larger, into the first-stage output x2. Its current grows about one decade every 80 mV, so at the linear peak at tt (dp about 0.16 V under vdd) it still injected about 2 uA, and HD3 fell from -68.8 to -41.7 dBc (hd3 bench, tt, schematic). Into op it gave -40.5 dBc. A resistor load on the mirror output turns the limiter into a comparator, XMLC stays off below the trip, and HD3 reads -68.1 dBc on the schematic.

**A resistor load on the limiter's reference softened it.** With XMLS's source on a resistor alone, its own current lifted the reference, and XMLC, its gate on 50 kohm, could not sink the saturated OTA's current. dp stayed at 2.17 V at ss -40 C 1.71 V. The replica XMLR holds the reference node, the comparator load is 150 kohm and XMLC is 40 um wide. A 20 um XMLC let dp settle 40 to 50 mV higher.

**Leakage at the rail at ff 85 C.** With dp held within 20 mV of vdd, the shift was still -1.25 mV at ff 85 C 1.71 V (schematic). There the standard S_OUT PMOS of 0.15 um, with its source at dp and bp at vref, leaks 6.5 nA at dp = vdd through subthreshold and DIBL current, and 1 mV of shift in 3 us takes about 6 nA. A 0.5 um device leaked 0.3 pA, but its on-resistance at ss -40 C rose from 2.0 to 6.8 kohm and its channel charge by three. The high-Vt device of 0.15 um leaks 5 pA with 2.6 kohm.

**Offset runs of different netlists draw different samples.** The offset row at ff 85 C (3 sigma of 30, extracted) read 0.40 mV before the change, 0.48 mV with the 0.5 um PMOS, 0.42 mV with the high-Vt one and 0.47 mV with the final limiter. The offset before auto-zero, which neither S_OUT nor the limiter touches, moved as much (3.78, 3.49, 4.00 and 4.42 mV), because every added device takes its own mismatch draws. The ratio of the two offsets is 0.107 before, 0.137 with the 0.5 um PMOS and 0.106 with the final circuit, so only the long PMOS looks worse than its samples.

**The mirror sets both the level and the linear swing.** With the mirror into j at half the sense current, dp settled up to 120 mV above vdd at ss -40 C 1.71 V and 60 mV above it at 85 C (overload bench, extracted core). At twice the sense current it settled 16 mV under vdd at ss -40 C 1.71 V (schematic), but the comparator then started inside the linear swing, and HD3 at 0.8 Vppd fell to -52.9 dBc at ss -40 C 1.71 V and -58.9 dBc at ss 85 C 1.71 V. The one-to-one mirror gives -66.7 and -68.6 dBc there, against -66.9 and -68.9 dBc on the revision before the limiter (hd3 bench, schematic), and dp settles 25 mV above vdd at worst.

**Limiter wiring divided the gain.** The first layout ran every limiter net along the whole limiter, so dp carried about 80 um of met3, and the gain fell by 0.067 dB at ff 85 C 1.71 V (ac bench, extracted). Each line now covers only its own drops, XMLS sits next to the dp column, and the loss is 0.035 dB.

## Cost to the other rows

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
