# Notes on the CPU time of the benches

The benches with the co-simulated sequencer spent most of their time steps on the 50 MHz clock. The clock was a pulse source with 100 ps edges, and each of its corners is a permanent breakpoint, after which ngspice cuts the next step to a tenth of the gap to the following corner and then doubles it step by step. Every edge therefore cost about 15 time steps, whatever the circuit was doing. We now clock the sequencer from an event-driven oscillator (d_osc through a d_and gate) that the analog solver never sees, and we stop it once valid is up in the benches that then only wait. The quiet hold runs with a larger largest step, and the benches read their windows from a regular grid made by `linearize`.

## Sequencer clock

The clock rises at 5.08 ns and every 20 ns after, which is where the bridge used to pass the edges of the pulse source. In the offset, droop and settle benches the phases now switch within 3 ps of where they did. A second XSPICE source, the pacer, drives nothing. Its corners are temporary breakpoints, which unlike permanent ones do not shorten the steps that follow, and one of them falls 10 ps before each rising edge. chirp.spice holds both, with `clock_cycles` as before, and the clock reaches the sequencer as the digital node `clk_d`, so a bench that brings its own clock must drive that node (the startup bench does).

**An event-driven clock alone made Icarus step back.** With the pacer left out, the droop bench with a 20 ns largest step printed "time reversal in Icarus Shim VPI" at the clock edges on which the phases change (105, 165 and 185 ns, tt -40 C 1.89 V, extracted amp_core), and signoff voids such a run. d_cosim advances Icarus to the end of a converged step. When Icarus answers with a phase change in the middle of that step, d_cosim cuts the step back to just after the change, and if the truncation error then rejects the shortened step, the simulator returns to a time before the edge that Icarus has already passed. A 10 ns step still failed once, and only 5 ns steps ran clean. The pulse source never met this, because the step that held an edge started within about 10 ps of it. The pacer restores that point before every rising edge. Every point of the offset, droop, settle, startup, channel, hd3 and power rows has since run without the message (signoff sim, offset and droop with 3 samples a point).

**The pacer stopped in femtosecond steps.** In the startup bench the first pacer stopped its control 35 ps before one of its own corners. The square model then set breakpoints ever closer to the current time, about a dozen time points fell within 0.1 fs of each other, and the post rejected cm_fast.txt as not strictly increasing. clock_run now falls where the pacer is far from a corner (1 ns into a cycle in chirp.spice, in the middle of the high part in the startup bench).

**The pacer's phase depends on how its control rises.** The square model adds frequency times the step to its phase, so during a 100 ps rise of its control it gained 15 ps on the ideal (a test deck with the pacer alone). The startup bench, whose clock starts at 100.3 us, raises the pacer's control in 1 ps.

**The pulse clock reached the sequencer late in the startup bench.** With the pulse source, the phase edges after rst_n's release fell 0.70 ns later than one clock period from the first edge (100.541879 against 100.541180 us, tt -40 C 1.89 V). The bridge saw the pulse source's edge only at the first time step beyond its threshold, and during the release the steps were sparse. The event-driven clock has no such error. rst_n and chirp_rst change on a clock edge in that bench, so its clock comes 130 ps after each 20 ns to let the sequencer see them first, as it did with three identical pulse sources.

**HD3 relied on the clock's short steps.** The hd3 bench read -69.09 dBc at tt with the pulse clock and -68.15 dBc without it, both with a 2 ns largest step. With a 1 ns step the event-driven clock gives -69.09 dBc again, and 0.5 ns gives -69.09 dBc too, so the bench now takes 1 ns. The run still costs less than before (7.9 against 11.0 s).

## Larger steps in the quiet hold

| Bench | Largest step | Grid of the windows |
|---|---|---|
| offset | 20 ns (was 5 ns) | 5 ns |
| droop | 1 us (was 20 ns) | 20 ns |
| startup | 1 us (was 50 ns) | none, the truncation error keeps the tone's steps near 20 ns |

The windows keep their times. A mean over a regular grid is a time average, where a mean over raw time points weighs the dense parts more. In the nominal runs the two agree to 1e-6 mV, but at the characterisation point of a 0.3 us reset after a 300 mV common-mode step, where the OTA output still moves during the window of the offset before auto-zero, one sample read 1.146 mV with the pulse clock, 1.462 mV from raw 5 ns steps with the new clock and 1.081 mV from the 5 ns grid (offset bench, ss -40 C 1.71 V, sample 2). The offset after auto-zero at that point moved from -0.417 to -0.431 mV, because the reset does not finish there and the phases moved by a few ps.

## The slow start rings near 1.2 V

In the startup bench the slow channel's common-mode loops oscillate between 62 and 68 us of the 100 us ramp, with the supply near 1.2 V. The transconductor's output common mode swings 340 mV peak to peak and the OTA's 470 mV, at a frequency that rises from about 13 to 33 MHz with the supply (tt -40 C 1.89 V, extracted amp_core). The oscillation is the same with Gear integration, so it is not trapezoidal ringing. It dies out as the supply rises and leaves no mark on the rows, but it holds the time step near 0.5 ns and takes 2346 of the 4013 time steps of the run, which is what keeps the startup bench near 40 s.

## Outputs against vdd/2

The settle bench also prints out_cm_mv, the signed worst of outp - vdd/2 and outn - vdd/2 over the check window (from 1.0 us after the reset starts to the end of the record), and the startup bench prints the mean of each output against its own supply's half over the last 0.5 us of each start, with out_cm_mv the worst of the three starts.

Over the rows' twelve points (signoff sim of both benches, extracted amp_core) the settle bench reads -4.4 mV at ff 85 C 1.89 V to -9.7 mV at ss -40 C 1.71 V, with both outputs within 3 uV of each other. The startup bench reads -49.7 mV at ss -40 C 1.71 V and +26.3 mV at ss 85 C 1.89 V, both from the fast start, and -4.2 to -20.9 mV from the slow and rail starts.

## CPU time of one run

Each deck was rerun alone from its run folder under /usr/bin/time, one ngspice thread, on the extracted amp_core. Other simulations shared the machine (load about 3.5 on 8 cores), so the runs at tt -40 C 1.89 V were made twice and the lower figure is given, and the others once.

| Bench | CPU s before | CPU s after | Time points before | Time points after |
|---|---|---|---|---|
| offset (one mismatch sample) | 7.4 | 2.1 | 4207 | 752 |
| offset, ss -40 C 1.71 V | 6.4 | 2.2 | 4206 | 777 |
| offset, ff 85 C 1.89 V | 6.6 | 2.0 | 4195 | 750 |
| droop (one mismatch sample) | 12.4 | 2.3 | 8668 | 803 |
| settle | 6.0 | 2.7 | 3436 | 1316 |
| startup | 57.0 | 39.1 | 7307 | 4013 |
| startup, ss -40 C 1.71 V | 52.8 | 35.4 | 7202 | 3912 |
| channel | 10.4 | 4.5 | 6716 | 2476 |
| hd3 (1 ns step after) | 11.0 | 7.9 | 7144 | 5697 |
| power | 6.0 | 2.9 | 3422 | 1298 |

About 0.8 s of each run is fixed, for loading and expanding the netlist and for the operating point.

## Figures before and after

The same points and seeds, with the pulse clock and with the event-driven clock and the larger steps (signoff sim, extracted amp_core).

| Figure | Point | Before | After | Limit |
|---|---|---|---|---|
| offset.offset_mv, 3 samples | ss -40 C 1.71 V | 0.0476, 0.0501, -0.0647 | 0.0475, 0.0501, -0.0648 | 1.0 mV |
| offset.offset_mv, 3 samples | ff 85 C 1.89 V | 0.0487, 0.0522, -0.0671 | 0.0485, 0.0522, -0.0671 | 1.0 mV |
| offset.offset_mv, 2 samples | tt -40 C 1.89 V | 0.04817, 0.05074 | 0.04801, 0.05077 | 1.0 mV |
| offset.offset_pre_mv, 3 samples | ss -40 C 1.71 V | -0.2829, -1.0339, -0.0492 | -0.2829, -1.0339, -0.0492 | reported |
| droop.droop_mv, 3 samples | ff 85 C 1.89 V | -0.000234, 0.0000481, 0.0000349 | -0.000234, 0.0000487, 0.0000349 | 1.0 mV |
| settle.settle_mv | ss 85 C 1.71 V | 0.0102 | 0.0111 | 5 mV |
| startup.cm_err_mv | ss -40 C 1.71 V | 47.85 | 48.21 | 100 mV |
| startup.cm_err_mv | ff -40 C 1.71 V | 8.13 | 8.24 | 100 mV |
| startup.first_hold_db | ss -40 C 1.71 V | 18.168 | 18.168 | 16.5 to 19.5 dB |
| channel.tone_db | ss -40 C 1.89 V | 18.237 | 18.232 | 16.5 to 19.5 dB |
| channel.null_mv | ss -40 C 1.89 V | -0.00027 | -0.00028 | 1.0 mV |
| hd3.hd3_dbc | tt | -69.09 | -69.09 | -45 dBc |
| power.power_mw | tt | 4.300 | 4.300 | 6 mW |
