# Counter on sky130hd through the stock flow, run by flow/run.sh
export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/counter.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners, not only the typical one
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
