* 50 MHz clock, rst_n released early, one chirp reset of 0.6 us off the clock grid
.param clock_cycles=1e6 reset_length=0.6e-6

* second chirp and gain_sel, both after the run unless a bench moves them
* A bench that reads both modes sets gain_sel in the first hold and resets again at t_reset_2,
* so the sequencer loads the 30 dB mode there.
.param t_reset_2=1 gain_sel_at=1

* clock and its pacer
* The clock is an event-driven oscillator that the analog solver never sees, because a pulse
* source's breakpoints cost it about 30 time steps a cycle. Through the gate it rises at
* 5.08 ns and every 20 ns after, where the bridge used to pass the pulse source's edges.
* Icarus can't step back, so a time step that has passed an edge must never be cut back to
* before it. The pacer drives nothing, but its corners are temporary breakpoints, one of
* them 10 ps before each rising edge, as the pulse source's were, and the others keep the
* steps under 7.5 ns without the short steps that follow a permanent breakpoint.
* clock_run stops both after clock_cycles rising edges. It falls 1 ns into the next cycle,
* clear of the pacer's corners, near which the pacer stops in a run of femtosecond steps.
vclock_run clock_run 0 pwl(0 {vdd} {clock_cycles*20n + 1n} {vdd} {clock_cycles*20n + 1.1n} 0
+ {clock_restart - 1p} 0 {clock_restart} {vdd} {clock_restart + clock_cycles_2*20n + 1n} {vdd}
+ {clock_restart + clock_cycles_2*20n + 1.1n} 0)
vpacer_run pacer_run 0 pwl(0 {vdd} {clock_cycles*20n + 1n} {vdd} {clock_cycles*20n + 1.1n} 0)
aclock 0 clock_free clock_model
.model clock_model d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase={360*(0.5 - 5.079/20)})
aclock_run [clock_run] [clock_run_d] to_logic
aclock_gate [clock_free clock_run_d] clk_d clock_gate
.model clock_gate d_and(rise_delay=1p fall_delay=1p)
apacer pacer_run pacer pacer_model
.model pacer_model square(cntl_array=[0 {vdd}] freq_array=[1m 50e6] out_low=0 out_high=1 duty_cycle=0.7465 rise_time=7.465n fall_time=5.07n)
rpacer pacer 0 1meg

* clock restart for a second chirp
* A stopped clock restarts at clock_restart for clock_cycles_2 rising edges. clock_restart must
* lie on the 20 ns grid, because a second pacer counts its phase from there and its corners
* must fall 10 ps before the edges again. The first pacer stays stopped, and keeps its old phase.
.param clock_restart=1 clock_cycles_2=0
vpacer_run_2 pacer_run_2 0 pwl(0 0 {clock_restart - 1p} 0 {clock_restart} {vdd}
+ {clock_restart + clock_cycles_2*20n + 1n} {vdd} {clock_restart + clock_cycles_2*20n + 1.1n} 0)
apacer_2 pacer_run_2 pacer_2 pacer_model
rpacer_2 pacer_2 0 1meg

vrst_n rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vchirp chirp_rst 0 pwl(0 0 {t_reset} 0 {t_reset + 100p} {vdd} {t_reset + reset_length} {vdd} {t_reset + reset_length + 100p} 0
+ {t_reset_2} 0 {t_reset_2 + 100p} {vdd} {t_reset_2 + reset_length} {vdd} {t_reset_2 + reset_length + 100p} 0)
vgain_sel gain_sel 0 pwl(0 0 {gain_sel_at} 0 {gain_sel_at + 100p} {vdd})
