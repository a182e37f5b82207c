# Supply and source common-mode rejection over mismatch at tt and ff 85 C 1.89 V, for the datasheet.
# The rejection bench is one of the datasheet configuration's own benches (mk/datasheet.mk).
REJECTION_RUNS = build/characterise/rejection_tt build/characterise/rejection_ff

.PHONY: characterise-rejection

characterise: characterise-rejection

characterise-rejection: setup rtl layout $(DATASHEET_CONFIG)
	$(PYTHON) -m measure.datasheet stamp $(REJECTION_RUNS)
	$(SIGNOFF) sim $(DATASHEET_CONFIG) rejection --corner tt --at temp=27 --at vdd=1.8 --samples 10 -j $(DATASHEET_JOBS) --out build/characterise/rejection_tt
	$(SIGNOFF) sim $(DATASHEET_CONFIG) rejection --corner ff --at temp=85 --at vdd=1.89 --samples 10 -j $(DATASHEET_JOBS) --out build/characterise/rejection_ff
	$(PYTHON) -m measure.rejection table $(foreach folder,$(REJECTION_RUNS),--run $(folder)) \
	    --note "From make characterise-rejection: signoff sim of the rejection bench (.ac in the hold state with the held nodes tied, 10 mismatch samples a corner) on the extracted amp_core with the other blocks as schematics."
