# FRAME-NULL build and checks
IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

SEQUENCER_SOURCES = rtl/sequencer_cosim.sv rtl/sequencer.sv
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

.PHONY: all rtl synth-check test pytest signoff channel clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: $(SEQUENCER_SOURCES) | build
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_SOURCES)

synth-check: | build
	$(YOSYS) -q -l build/sequencer_synth.log -p "read_slang rtl/sequencer.sv; synth -top sequencer; stat"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. signoff exits 1 on FAIL and 2 on ERROR.
signoff: rtl
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done

# The channel at typical, with a picture of its output through a reset and a tone.
channel: rtl
	$(SIGNOFF) sim signoff/frame_null.toml channel --corner tt
	$(PYTHON) -m measure.plot build/signoff/frame_null.sim.channel/spec/channel/tt_temp_27 doc/channel_tt.png

build:
	mkdir -p $@

clean:
	rm -rf build
