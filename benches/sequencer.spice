* sequencer co-simulated in Icarus, its phases into the kit buffers of the fixture
* The clock comes in as the digital node clk_d (chirp.spice), rst_n and chirp_rst as analog nodes.
* One threshold for both bridge levels, so no edge reaches Icarus as x.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
asequencer_in [rst_n chirp_rst gain_sel] [rst_n_d chirp_rst_d gain_sel_d] to_logic
* d_cosim vectors run from the top bit down
asequencer [gain_sel_d chirp_rst_d rst_n_d clk_d] [gain_hi_d valid_d phi2_d phi1_d phi1a_d] sequencer_model
asequencer_out [phi1a_d phi1_d phi2_d valid_d gain_hi_d] [phase1a_logic phase1_logic phase2_logic valid_logic gain_logic] to_analog
