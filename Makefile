# FRAME-NULL build and checks
IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3
SIGNOFF  ?= signoff

SEQUENCER_SOURCES = rtl/sequencer_cosim.sv rtl/sequencer.sv
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

.PHONY: all setup rtl synth-check test pytest signoff channel channel-plot headroom clean

all: rtl

rtl: build/sequencer.vvp

build/sequencer.vvp: $(SEQUENCER_SOURCES) | build
	$(IVERILOG) -g2012 -o $@ $(SEQUENCER_SOURCES)

synth-check: | build
	$(YOSYS) -q -l build/sequencer_synth.log -p "read_slang rtl/sequencer.sv; synth -top sequencer; stat"

# Python packages that the measurements, tests and plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

test: setup pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole and side by side, each into its own log, which is
# printed once all have ended. The target fails unless every log ends in SIGNOFF PASS or OPEN.
signoff: rtl layout
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config > build/$$(basename $$config .toml).signoff.log"; \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    echo; echo "== $$log"; cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "== $$config: no SIGNOFF PASS or OPEN"; status=1; }; \
	done; exit $$status

# The channel at typical, with a picture of its output through a reset and a tone.
channel: setup rtl layout
	$(SIGNOFF) sim signoff/frame_null.toml channel --corner tt --out build/channel
	$(PYTHON) -m measure.plot build/channel/spec/channel/tt build/channel_tt.png

# The committed plot of the channel bench.
channel-plot: channel
	cp build/channel_tt.png doc/channel_tt.png

# Operating point at ss -40 C and ff 85 C, both at 1.71 V: vdd - vref and vds - vdsat of every transistor.
headroom: setup
	$(SIGNOFF) sim signoff/frame_null.toml headroom --schematic --corner ss --at vdd=1.71 --at temp=-40 --out build/headroom/ss
	$(SIGNOFF) sim signoff/frame_null.toml headroom --schematic --corner ff --at vdd=1.71 --at temp=85 --out build/headroom/ff
	cat build/headroom/ss/spec/headroom/*/headroom.txt build/headroom/ff/spec/headroom/*/headroom.txt

build:
	mkdir -p $@

# Model, logic and datasheet targets
include $(wildcard mk/*.mk)

clean:
	rm -rf build

# amp_core layout: device cells from the kit's Magic generators, placed and wired by a klayout.db script
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICE_SCRIPTS = $(wildcard layout/devices_*.tcl)
DEVICE_PROCS = layout/magic_device.tcl

.PHONY: devices layout layout-png

devices: build/gds/devices/.stamp

build/gds/devices/.stamp: $(DEVICE_SCRIPTS) $(DEVICE_PROCS)
	mkdir -p build/gds/devices
	@set -e; for script in $(DEVICE_SCRIPTS); do \
	    echo "magic $$script"; \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null > build/gds/devices/$$(basename $$script .tcl).log 2>&1 \
	        || { tail -n 20 build/gds/devices/$$(basename $$script .tcl).log; exit 1; }; \
	done
	touch $@

layout: build/gds/amp_core.gds

build/gds/amp_core.gds: build/gds/devices/.stamp $(wildcard layout/*.py)
	$(PYTHON_EXE) layout/amp_core.py $@

# Small picture of the drawn cell for the README
layout-png: doc/amp_core_layout.png

doc/amp_core_layout.png: build/gds/amp_core.gds layout/amp_core.py
	$(PYTHON_EXE) layout/amp_core.py --png $< $@
