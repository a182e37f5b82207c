* 50 MHz clock, rst_n released early, one chirp reset of 0.6 us off the clock grid
.param clock_cycles=1e6 reset_length=0.6e-6
vclock clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n {clock_cycles})
vrst_n rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vchirp chirp_rst 0 pwl(0 0 {t_reset} 0 {t_reset + 100p} {vdd} {t_reset + reset_length} {vdd} {t_reset + reset_length + 100p} 0)
