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

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50

# a site either side of every cell takes pin access, which the global and the detailed route each run, from
# about four CPU minutes to under one
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ABC's buffers are near one cell in twelve; placement and the timing repairs put back those that are needed
export REMOVE_ABC_BUFFERS = 1

# the SDC is read again once the tree is built, so that repair sees propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export RX_LOGIC_SDC           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 15
export SETUP_SLACK_MARGIN     = 40

# the output ports' paths cannot reach the setup margin, and repairing every endpoint short of it kept the
# repair after the tree busy for about a minute and a half; the worst path is repaired whatever the share
export TNS_END_PERCENT        = 5

# the repair's removal of buffers left a load pin behind on this netlist, and hold repair then stopped the flow
# with ODB-1200; the buffers from synthesis are gone before placement anyway
export SKIP_BUFFER_REMOVAL    = 1
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/report.tcl

# the stock per-stage reports took about ten CPU minutes at the global route alone; the flow bench's own
# report in the final session is what the rows read
export SKIP_REPORT_METRICS = 1
