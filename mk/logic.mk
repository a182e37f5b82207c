# Sequencer: stock OpenROAD flow, testbench on the routed netlist, timing diagram
FLOW_RESULTS = build/flow/orfs/results/sky130hd/sequencer/base

.PHONY: sequencer-bench sequencer-flow gate-sim sequencer-timing

sequencer-bench:
	$(PYTHON) -m measure.sequencer --out build/logic/sequencer

# The flow bench by hand: the flow from source, then violations and slack at each corner
sequencer-flow:
	$(PYTHON) -m measure.flow --out build/flow

$(FLOW_RESULTS)/6_final.v: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/slack.tcl
	$(PYTHON) -m measure.flow --out build/flow

# The self-checking testbench and the reset test on the routed netlist, with the kit's
# functional cell models
gate-sim: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) -m measure.sequencer --netlist $< --out build/logic/gate

sequencer-timing: doc/sequencer_timing.png

doc/sequencer_timing.png: tb/sequencer_tb.sv tb/timing_plot.py rtl/sequencer.sv model/channel_model.sv
	mkdir -p build/logic/timing
	$(IVERILOG) -g2012 -o build/logic/timing/sequencer_tb.vvp tb/sequencer_tb.sv rtl/sequencer.sv model/channel_model.sv
	cd build/logic/timing && vvp -n sequencer_tb.vvp +vcd > sequencer_tb.log
	grep -q '^failures = 0$$' build/logic/timing/sequencer_tb.log
	$(PYTHON) tb/timing_plot.py build/logic/timing/sequencer_tb.vcd $@
