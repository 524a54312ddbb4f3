# ----------------------------------------------------------------------------
# config.mk   ORFS design settings of the ILCM4 logic on asap7
# ----------------------------------------------------------------------------

FLOW_DESIGN := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME             = ilcm_logic
export DESIGN_NICKNAME         = ilcm_logic
export PLATFORM                = asap7

export VERILOG_FILES           = $(FLOW_DESIGN)/../rtl/ilcm_logic.sv
export SDC_FILE                = $(FLOW_DESIGN)/ilcm_logic.sdc
export SYNTH_HDL_FRONTEND      = slang

# Corners
# Synthesis maps at the slow corner. Placement, the tree and routing repair
# against slow and fast together, since the stock flow otherwise sees only the
# platform's default, fast, corner.
export CORNER                  = WC
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES          = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN       = 20

# Timing repair after the tree
# The SDC is read again once the tree is built, so that port budgets count
# from the mean clock arrival; ILCM_SDC carries its path because SDC_FILE is
# unset by then.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DESIGN)/post_cts.tcl
export ILCM_SDC                = $(FLOW_DESIGN)/ilcm_logic.sdc

# Slack by corner and clock, and unrouted nets, from the final session
export POST_FINAL_REPORT_TCL   = $(FLOW_DESIGN)/final_checks.tcl

# Floorplan
export CORE_UTILIZATION        = 40
export CORE_ASPECT_RATIO       = 1
export CORE_MARGIN             = 2
export PLACE_DENSITY           = 0.60

# Run time
# Setup is met after the tree without repair, so repair is cut to save run
# time. The floorplan's repair is left out (ABC's buffers are removed
# instead), placement is not timing driven, setup repair after the tree is
# capped by count in post_cts.tcl, and the repair after global routing is
# skipped. Hold is repaired after the tree, with a margin for the routed
# parasitics.
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1

# Pin access takes four minutes on this netlist and global routing has just
# done it. Nothing moves a cell after that, so detailed routing reuses it.
export DETAILED_ROUTE_ARGS     = -no_pin_access -droute_end_iter 64 -verbose 1
