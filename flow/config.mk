# Readout controller on sky130hd

export DESIGN_NAME = readout_ctrl
export PLATFORM    = sky130hd

READOUT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(READOUT_ROOT)/rtl/readout_ctrl.sv
export SDC_FILE           = $(READOUT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give abc the clock in picoseconds, because the flow would read the SDC's 520.8 as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 520800

# Time and repair at the slow and fast corners
# They are the kit's extremes (ss at 1.60 V and 100 C, ff at 1.95 V and -40 C), which lie beyond
# the channel's 1.7 to 1.9 V and -40 to 85 C.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Repair timing after the tree in the hook, with the SDC read again
# SDC_FILE is unset by then, so the hook reads the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export READOUT_SDC  = $(SDC_FILE)
export READOUT_HOOKS = $(WORK_HOME)/hooks
export POST_CTS_TCL = $(READOUT_HOOKS)/post_cts.tcl

# Pad conb_1 before each legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(READOUT_HOOKS)/padding.tcl
export PRE_DETAIL_PLACE_TCL  = $(READOUT_HOOKS)/padding.tcl
export PRE_CTS_TCL           = $(READOUT_HOOKS)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(READOUT_HOOKS)/padding.tcl

# Report each corner's worst slack in the final session
export POST_FINAL_REPORT_TCL = $(READOUT_HOOKS)/corner_slack.tcl

export NUM_CORES = 2
