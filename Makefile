IVERILOG ?= iverilog
YOSYS    ?= yosys

SEQUENCER_SOURCES = rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: rtl synth-check clean

rtl: build/sequencer.vvp

build/sequencer.vvp: $(SEQUENCER_SOURCES) | build
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_SOURCES)

synth-check: | build
	$(YOSYS) -q -l build/sequencer_synth.log -p "read_slang rtl/sequencer.sv; synth -top sequencer; stat"

build:
	mkdir -p $@

clean:
	rm -f build/sequencer.vvp build/sequencer_synth.log
