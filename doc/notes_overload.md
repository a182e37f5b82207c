# Design notes: overload in the chirp

In the hold the driver gate dp sits on C_OUT and follows the OTA output, dp = vref + (op - op_sampled). An input of several times full scale drives op to the rail, so dp rises 0.3 to 0.45 V above vdd, and S_OUT's PMOS (gate and well at vdd) drains the held charge. The held offset then stays wrong for the rest of the chirp while valid is high. Each side now has an output limiter that compares its held node with vdd and pulls its OTA output down once the node reaches the rail, and S_OUT's PMOS is 0.5 um long.

The overload bench runs five channels on one co-simulated sequencer. Each is nulled on 10 mV of DC and overloaded for 3 us in the hold, by steps of +100, -100, +300 and -300 mV per side and by a 2 MHz burst of 200 mV per side. Each channel reads its held offset in quiet windows before and 1.0 to 1.2 us after the overload, refers the shift to the input with a 2.5 mV per side step at the end of the run, and reads its output common mode against vdd/2 1 us after the overload.

| Figure | Meaning |
|---|---|
| shift_mv | shift of the held offset, input-referred, the worst of the five cases (signed) |
| cm_mv | output common mode 1 us after the overload, off vdd/2, the worst case |
| held_margin_mv | vdd less the highest held driver gate during and after the overloads (negative when a gate passes the rail) |

## Limiter

Each limiter is a current comparator between the held node and vdd (autozero subcircuit, XMLR to XMLC). XMLS has its gate on dp and its source on the source of XMLR, a replica whose gate and drain are on vdd. At equal current density the two gate voltages are equal, so XMLS carries its trip current when dp reaches vdd, at any corner and supply. Its current is mirrored at one half into 150 kohm, and once that node passes the threshold of XMLC (about 4 uA), XMLC sinks op to ground. Below the trip the mirrored current is a small fraction of a microampere, j sits near 0 V, and XMLC is fully off, so the linear swing and the small-signal rows see only a few femtofarads on dp and op.

XMLC must sink the whole output current of the saturated OTA, because the OTA leaves its loop in an overload. At ss 85 C 1.71 V the limiter holds dp 34 mV above vdd through a +300 mV step, and at ff 85 C 1.89 V 18 mV below it (schematic, overload bench). dp overshoots for about 4 ns as the overload starts, before the comparator has turned XMLC on.

## Failures met on the way

**Held offset moved by -8 mV after an overload.** The fault was first reproduced with the overload bench on the extracted core: -23.2 mV at ff 85 C 1.89 V, -18.0 mV at tt 85 C 1.71 V and -1.65 mV at tt -40 C 1.71 V, with the driver gate peaking at 2.17, 2.04 and 2.14 V. 50 mV per side left the offset alone.

**A diode across R2 can't clamp early and stay linear.** A diode from op to the summing node must carry the transconductor's overload current, up to 0.8 mA, a few hundred millivolts above the linear peak, and carry under 0.1 uA at the peak itself. A DC sweep of candidate devices at unit width (lvt nfet and pfet diodes, with the body at the rail or at op) gave at most 1.1 uA per um at 0.4 V at ss 85 C, so such a clamp would need hundreds of microns, and its subthreshold current at the linear peak would set HD3. The limiter therefore senses dp and switches a large device on only past the trip.

**Exponential clamps cost HD3.** A first limiter mirrored the sense current, twenty times larger, into the first-stage output x2 (or op). Its current grows about one decade every 80 mV, so at the linear peak at tt (dp about 0.16 V under vdd) it still injected about 2 uA, and HD3 fell from -68.8 to -41.7 dBc (hd3 bench, tt, schematic). Into op it gave -40.5 dBc. A resistor load on the mirror output turns the limiter into a comparator, XMLC stays off below the trip, and HD3 reads -68.1 dBc on the same run.

**A resistor load on the limiter's reference softened it.** With XMLS's source on a resistor alone, its own current lifted the reference, and XMLC (gate swing limited by a 50 kohm load) could not sink the saturated OTA's current. dp stayed at 2.17 V at ss -40 C 1.71 V. The replica XMLR stays on the reference node, the comparator load is 150 kohm, and XMLC is 40 um wide.

**Leakage at the rail at ff 85 C.** With dp held within 20 mV of vdd, the shift was still -1.25 mV at ff 85 C 1.71 V (schematic). There the 0.15 um S_OUT PMOS, with its source at dp and bp at vref, leaks 6.5 nA at dp = vdd through subthreshold and DIBL current, and the offset moves by 1 mV in 3 us for about 6 nA. At L = 0.5 um it leaks 0.3 pA in the same DC sweep, and the shift reads 0.005 mV.

**Gain measured after the overload.** On the faulty circuit the channel's gain after an overload reads 8.47 against 8.25 with the limiter (ss 85 C 1.71 V), because the discharged dp moves the follower's operating point. The gain step is therefore a way to refer the shift to the input, not a check of the gain.
