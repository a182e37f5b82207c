# Real-number model: a frame of 64 chirps in both gain modes through the sequencer and the model
# at its typical defaults, and the model bench at the three corners (outside CI, which runs it
# through signoff).
FRAME_DIR = build/frame
FRAME_SOURCES = model/channel_model.sv rtl/sequencer.sv model/frame_tb.sv

.PHONY: frame model-corners

$(FRAME_DIR)/frame.vvp: $(FRAME_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(FRAME_SOURCES)

frame: setup $(FRAME_DIR)/frame.vvp
	cd $(FRAME_DIR) && vvp -n frame.vvp -none
	$(PYTHON) -m measure.model_frame $(FRAME_DIR)/frame.txt --csv $(FRAME_DIR)/residuals.csv \
	    --summary $(FRAME_DIR)/summary.txt --png doc/frame_residuals.png

model-corners: setup rtl layout
	for corner in tt ss ff; do \
	    $(SIGNOFF) sim signoff/frame_null.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
