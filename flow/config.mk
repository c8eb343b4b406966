# the project's root, found from this file's place
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cestot_logic
export DESIGN_NICKNAME = cestot_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cestot_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no library at 1.7 V and 0 C, so each corner lies beyond the channel's range. Below
# 1.7 V the cells are slower cold than hot, so the slow corner is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The bin increment is 16 bits wide, and the platform's adder map makes it a ripple of half
# adders that takes 4.4 ns at the slow corner. Without the map abc builds it with lookahead.
export ADDER_MAP_FILE :=

# floorplan and repair
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
