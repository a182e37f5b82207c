* reference, mixer source impedance and ADC load around the channel
ireference vdd iref dc 10u
rsource_p srcp inp 500 noisy=0
rsource_n srcn inn 500 noisy=0
cadc_p outp 0 1p
cadc_n outn 0 1p
xdut inp inn outp outn iref phi1a phi1 gain_hi vdd 0 channel

* phases through kit buffers, as on silicon
xbuffer_phi1a phase1a_logic 0 0 vdd_logic vdd_logic phi1a sky130_fd_sc_hd__buf_2
xbuffer_phi1 phase1_logic 0 0 vdd_logic vdd_logic phi1 sky130_fd_sc_hd__buf_2
xbuffer_gain gain_logic 0 0 vdd_logic vdd_logic gain_hi sky130_fd_sc_hd__buf_2
