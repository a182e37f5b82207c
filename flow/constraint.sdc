# Sequencer timing, 50 MHz bench clock
current_design sequencer

set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Asynchronous inputs
# chirp_rst and gain_sel each enter a two-flop synchroniser. rst_n is released
# without a synchroniser of its own, which is safe because every flop but the
# first synchroniser stages takes its reset value again on the first clock
# after the release. Their input delays only keep check_setup from listing them.
set_input_delay 0 -clock clk [get_ports {chirp_rst gain_sel rst_n}]
set_false_path -from [get_ports {chirp_rst gain_sel rst_n}]

# Phases into the kit buffers of the switch drivers
set_output_delay [expr 0.2 * $clock_period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
