# ------------------------------------------------------------------
# config.mk  Stock ihp-sg13g2 flow settings for hardix_slice
# ------------------------------------------------------------------
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR         := $(abspath $(FLOW_CONFIG_DIR)../rtl)

export DESIGN_NAME     = hardix_slice
export DESIGN_NICKNAME = hardix_slice
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------
# Sources, as in rtl/Makefile
# ------------------------------------------------------------------
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, \
    hardix_prbs.sv hardix_dbi.sv hardix_rx_gearbox.sv hardix_tx_gearbox.sv \
    hardix_offset_cal.sv hardix_eye_train.sv hardix_vref_train.sv \
    hardix_sequencer.sv hardix_regs.sv hardix_strobe_decoder.sv hardix_slice.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)constraint.sdc

# Area mapping takes a third of the speed script's time on this
# register-heavy logic, and the flow's repair closes timing after it.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 3333

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# The flow's repair after placement closes timing, so the floorplan's
# early repair on unplaced wires, timing-driven placement and the
# reports of every stage are left out to keep the run short.
export REMOVE_ABC_BUFFERS     = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS    = 1

# The platform's tracks miss the cells' grid, so they are remade on the
# 0.48 um and 0.42 um pitches of the cells.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 150

# ------------------------------------------------------------------
# Repair and fill
# ------------------------------------------------------------------
# Timing is repaired once, after the clock tree, with margins that cover
# the change from placement to routed parasitics. The repair after
# global routing is left out: its incremental reroute ran into
# congestion that the first global route did not have.
export HOLD_SLACK_MARGIN       = 0.08
export SETUP_SLACK_MARGIN      = 0.1
export SKIP_INCREMENTAL_REPAIR = 1

# Decap cells placed after routing break its spacing, so only fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slacks and the unrouted-net count, written in the final stage
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)final_report.tcl
