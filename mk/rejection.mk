# Supply and source common-mode rejection over mismatch at tt and ff 85 C 1.89 V, for the datasheet
REJECTION_CONFIG = build/characterise/rejection.toml
REJECTION_RUNS = build/characterise/rejection_tt build/characterise/rejection_ff

.PHONY: characterise-rejection

define REJECTION_TOML
# Made by mk/rejection.mk: the channel's configuration and the rejection bench
include = "signoff/frame_null.toml"
name = "rejection"

[[bench]]
name = "rejection"
deck = "benches/rejection.sp"
post = "python3 -m measure.rejection"
endef
export REJECTION_TOML

$(REJECTION_CONFIG): signoff/frame_null.toml mk/rejection.mk
	mkdir -p $(@D)
	printf '%s\n' "$$REJECTION_TOML" > $@
	$(SIGNOFF) validate $@

characterise: characterise-rejection

characterise-rejection: setup rtl layout $(REJECTION_CONFIG)
	$(PYTHON) -m measure.datasheet stamp $(REJECTION_RUNS)
	$(SIGNOFF) sim $(REJECTION_CONFIG) rejection --corner tt --at temp=27 --at vdd=1.8 --samples 10 -j $(DATASHEET_JOBS) --out build/characterise/rejection_tt
	$(SIGNOFF) sim $(REJECTION_CONFIG) rejection --corner ff --at temp=85 --at vdd=1.89 --samples 10 -j $(DATASHEET_JOBS) --out build/characterise/rejection_ff
	$(PYTHON) -m measure.rejection table $(foreach folder,$(REJECTION_RUNS),--run $(folder)) \
	    --note "From make characterise-rejection: signoff sim of the rejection bench (.ac in the hold state with the held nodes tied, 10 mismatch samples a corner) on the extracted amp_core with the other blocks as schematics."
