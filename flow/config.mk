export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd
export NUM_CORES = 2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_gate.sv $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.45

# clock gate at the clk pin
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/place_gate.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tree.tcl
export POST_CTS_TCL = $(FLOW_DIR)/check_gate.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
