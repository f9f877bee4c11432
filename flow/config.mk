# Kokiva sequencer on sky130hd, run from build/flow by flow/run.py

export DESIGN_NAME = kokiva_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/kokiva_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Timing corners. The kit stops at 100 C and at 1.60 and 1.95 V. At 1.60 V the cells are slower
# cold than hot, so ss -40 C 1.60 V bounds setup, and ff -40 C 1.95 V bounds hold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
