# Held-node figures against the time step: each transient bench whose figure rests on C_IN or
# C_OUT at its worst corner, with its own settings and with the largest step cut by four and
# reltol 1e-5. The table goes into doc/design_notes.md, failures too (outside CI).
CONVERGENCE_JOBS ?= 4

.PHONY: convergence

convergence: setup rtl layout
	$(PYTHON) -m measure.convergence --jobs $(CONVERGENCE_JOBS) --out build/convergence
