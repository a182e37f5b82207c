# Sequencer on sky130hd through the stock ORFS flow (run.sh sets FRAME_NULL_ROOT)
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FRAME_NULL_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(FRAME_NULL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# About 40 cells. The core spans two met4 and met5 straps of the stock grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
