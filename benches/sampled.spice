* the channel through one real sample, its phases at the sequencer's timing
* A deck runs the co-simulated sequencer for one analysis only, so a deck that also
* runs .op and .ac drives these phases from sources with real edges. gain_level at vdd holds
* the 30 dB mode from the start.
.subckt sampled_channel inp inn outp outn iref vdd vdd_logic gain_level=0
xdut inp inn outp outn iref phi1a phi1 gain_hi vdd 0 channel
xbuffer_phi1a phase1a_logic 0 0 vdd_logic vdd_logic phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 vdd_logic vdd_logic phi1 sky130_fd_sc_hd__buf_2
xbuffer_gain gain_logic 0 0 vdd_logic vdd_logic gain_hi sky130_fd_sc_hd__buf_2
vphase1a phase1a_logic 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0 0.44u 0 0.4401u {vdd} 1.08u {vdd} 1.0801u 0)
vphase1 phase1_logic 0 pwl(0 {vdd} 0.16u {vdd} 0.1601u 0 0.44u 0 0.4401u {vdd} 1.14u {vdd} 1.1401u 0)
vgain gain_logic 0 {gain_level}
.ends sampled_channel
