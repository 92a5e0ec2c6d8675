# junwell controller flow configuration

export DESIGN_NAME     = junwell_ctrl
export DESIGN_NICKNAME = junwell_ctrl
export PLATFORM        = sky130hd

# Find the sources from this file's folder
FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/junwell_ctrl.sv
export SDC_FILE      = $(FLOW_FOLDER)/constraint.sdc

# Read the SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang

# Keep Yosys's own adders, which ABC on sky130hd turns into slow ripple chains
export SYNTH_ARGS = -noabc

# Bound the supply and temperature range of 1.71 to 1.89 V and -40 to 85 C.
# Both slow files run at 1.60 V, below 1.71 V, and ss_n40C_1v76 lies above it. At 1.60 V
# ss_n40C_1v60 is the slower one on this design: the routed block timed with each gave
# a worst setup slack of 0.38 ns against 0.75 ns at ss_100C_1v60. Both fast files run
# at 1.95 V, above 1.89 V, and ff_n40C_1v95 gave the smaller hold slack (0.153 ns
# against 0.166 ns at ff_100C_1v95), so it bounds hold.
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair setup and hold to 0.1 ns
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Size the core for about 40% utilisation
# Synthesis gives about 1,000 cells in 9,600 um2. With taps and repair buffers the
# routed block fills 44% of the 25,200 um2 core, with 10 um around it for the pins.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 10 10 170 170
export PLACE_DENSITY = 0.55

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_FOLDER)/pad_ties.tcl
export PRE_CTS_TCL          = $(FLOW_FOLDER)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_FOLDER)/pad_ties.tcl

# Report each corner and the applied derate after the final timing
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/final_reports.tcl

# Fix the router's seed
export OR_SEED = 7
