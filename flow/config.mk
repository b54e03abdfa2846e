export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = rx_logic
export DESIGN_NICKNAME  = rx_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc

# synthesis on the slow library, timing and repair at both ends
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# the SDC is read again once the tree is built, so that repair sees propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export RX_LOGIC_SDC           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 15
export SETUP_SLACK_MARGIN     = 15
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/report.tcl

# the stock per-stage reports took about ten CPU minutes at the global route alone; the flow bench's own
# report in the final session is what the rows read
export SKIP_REPORT_METRICS = 1
