FELT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = felt_scan
export PLATFORM    = sky130hd
export WORK_HOME   = $(FELT_ROOT)/build/flow

export VERILOG_FILES      = $(FELT_ROOT)/rtl/felt_scan.sv $(FELT_ROOT)/rtl/felt_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FELT_ROOT)/flow/felt_scan.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.15
export TNS_END_PERCENT    = 100

# REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FELT_ROOT)/flow/post_cts.tcl
export FELT_SDC     = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

export NUM_CORES = 2
