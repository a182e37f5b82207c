# Datasheet: plots, typical runs, the electrical table and the reset-length characterisation
DATASHEET_CONFIG = build/datasheet/datasheet.toml
DATASHEET_JOBS ?= 2
RUN ?= build/signoff/frame_null
TYPICAL ?= build/datasheet/typical build/datasheet/droop_tt build/datasheet/offset_tt
NOTE ?=
GRID = --corner ss --at temp=-40 --at vdd=1.71 --at reset_length=0.3e-6,0.45e-6,0.6e-6 --at cm_step=0,0.15,0.3
# The largest source common-mode steps, each across the whole range before a nominal reset
STEP_UP = --corner ss --at temp=-40 --at vdd=1.71 --at vcm_in=0.3 --at cm_step=1.2
STEP_DOWN = --corner ss --at temp=-40 --at vdd=1.71 --at vcm_in=1.5 --at cm_step=-1.2

.PHONY: datasheet datasheet-typical datasheet-table characterise characterise-steps

# The datasheet's own benches run through a configuration that adds them to the channel's.
define DATASHEET_TOML
# Made by mk/datasheet.mk: the channel's configuration and the datasheet's own benches
include = "signoff/frame_null.toml"
name = "datasheet"

[[bench]]
name = "datasheet_ac"
deck = "benches/datasheet_ac.sp"

[[bench]]
name = "datasheet_noise"
deck = "benches/datasheet_noise.sp"

[[bench]]
name = "rejection"
deck = "benches/rejection.sp"
post = "python3 -m measure.rejection"
endef
export DATASHEET_TOML

$(DATASHEET_CONFIG): signoff/frame_null.toml mk/datasheet.mk
	mkdir -p $(@D)
	printf '%s\n' "$$DATASHEET_TOML" > $@
	$(SIGNOFF) validate $@

# Gain and phase of both modes at three corners, noise density at tt, offset histogram at tt
datasheet: setup rtl layout $(DATASHEET_CONFIG)
	$(PYTHON) -m measure.datasheet stamp build/datasheet/ac build/datasheet/noise build/datasheet/offset_tt
	$(SIGNOFF) sim $(DATASHEET_CONFIG) datasheet_ac --corner tt,ss,ff -j $(DATASHEET_JOBS) --out build/datasheet/ac
	$(SIGNOFF) sim $(DATASHEET_CONFIG) datasheet_noise --corner tt -j 1 --out build/datasheet/noise
	$(SIGNOFF) sim signoff/frame_null.toml offset --corner tt --at temp=27 --at vdd=1.8 --samples 30 -j $(DATASHEET_JOBS) --out build/datasheet/offset_tt \
	    || echo "signoff sim: a row is not met or not measured; the step after it reads the runs"
	$(PYTHON) -m measure.datasheet plots --ac build/datasheet/ac --noise build/datasheet/noise --offset build/datasheet/offset_tt --out doc

# The typical column: every bench at tt, 1.8 V and 27 C, and droop at its own 85 C.
# signoff sim exits 1 when any row is not measured, so the typical runs go on past it.
datasheet-typical: setup rtl layout
	$(PYTHON) -m measure.datasheet stamp build/datasheet/typical build/datasheet/droop_tt
	$(SIGNOFF) sim signoff/frame_null.toml ac settle noise power hd3 channel startup stability cm_kick cm_step overload --corner tt --at temp=27 --at vdd=1.8 -j $(DATASHEET_JOBS) --out build/datasheet/typical \
	    || echo "signoff sim: a row is not met or not measured; the step after it reads the runs"
	$(SIGNOFF) sim signoff/frame_null.toml droop --corner tt --at temp=85 --at vdd=1.8 --samples 10 -j $(DATASHEET_JOBS) --out build/datasheet/droop_tt

# make datasheet-table RUN=build/signoff/frame_null fills doc/datasheet.md from a whole run.
# Several RUN folders need a NOTE that says what they are, and each should have been stamped
# (measure.datasheet stamp) before its signoff sim.
datasheet-table: setup
	$(PYTHON) -m measure.datasheet table $(foreach folder,$(RUN),--run $(folder)) $(foreach folder,$(TYPICAL),--typical $(folder)) $(if $(NOTE),--note "$(NOTE)")

# Offset after auto-zero and settling against reset length and input common-mode step, at ss -40 C 1.71 V
# signoff sim exits 1 when a grid point misses the offset row, which the grid may do. The last
# step then decides: it fails unless every point of the grid has all its runs' figures.
characterise: characterise-steps
	$(PYTHON) -m measure.datasheet stamp build/characterise/offset build/characterise/settle
	$(SIGNOFF) sim signoff/frame_null.toml offset $(GRID) --samples 30 -j $(DATASHEET_JOBS) --out build/characterise/offset \
	    || echo "signoff sim offset: a point missed its row or a run failed"
	$(SIGNOFF) sim signoff/frame_null.toml settle $(GRID) -j $(DATASHEET_JOBS) --out build/characterise/settle \
	    || echo "signoff sim settle: a run failed"
	$(PYTHON) -m measure.datasheet characterise --offset build/characterise/offset --settle build/characterise/settle \
	    --csv build/characterise/characterisation.csv \
	    --note "From make characterise: signoff sim of the offset bench (30 mismatch samples a point) and the settle bench at ss, -40 C, 1.71 V, on the extracted amp_core with the other blocks as schematics."

# Offset after auto-zero after a source common-mode step across the whole range, 0.2 us before a
# nominal reset, at ss -40 C 1.71 V. As above, the last step decides.
characterise-steps: setup rtl layout
	$(PYTHON) -m measure.datasheet stamp build/characterise/step_up build/characterise/step_down
	$(SIGNOFF) sim signoff/frame_null.toml offset $(STEP_UP) --samples 30 -j $(DATASHEET_JOBS) --out build/characterise/step_up \
	    || echo "signoff sim offset: the +1.2 V step missed its row or a run failed"
	$(SIGNOFF) sim signoff/frame_null.toml offset $(STEP_DOWN) --samples 30 -j $(DATASHEET_JOBS) --out build/characterise/step_down \
	    || echo "signoff sim offset: the -1.2 V step missed its row or a run failed"
	$(PYTHON) -m measure.datasheet steps --offset build/characterise/step_up --offset build/characterise/step_down \
	    --csv build/characterise/steps.csv \
	    --note "From make characterise: signoff sim of the offset bench (30 mismatch samples a point, 0.6 us reset) at ss, -40 C, 1.71 V, on the extracted amp_core with the other blocks as schematics."
