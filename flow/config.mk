# calstep_ctrl on sky130hd

export PLATFORM = sky130hd
export DESIGN_NAME = calstep_ctrl
export DESIGN_NICKNAME = calstep_ctrl

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/calstep_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Corners
# The slow view is at 1.60 V, below the 1.70 V that VIN reaches at ss_cold,
# because the kit has no view at 1.70 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Let timing repair resize across footprints
# The platform sets footprint matching on, so the setting overrides it.
# With footprint matching on and a single capture flop, repair kept the size-1
# gates that end the half-period paths from dec_q and left them 0.13 ns short
# at the slow corner.
override export MATCH_CELL_FOOTPRINT = 0

# Floorplan
# About 6050 um2 of cells after repair, 43 % of the core. A 120 um die left
# the padded cells unplaceable after the repair at global routing.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 10 10 130 130
export PLACE_DENSITY = 0.5

# Keep a222oi_1 out
# The detailed router took up to eight minutes to clear met1 spacing and
# short violations at its pins, even with the cells spaced apart.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair after the tree
# The flow drops SDC_FILE before the clock tree stage, so the hook gets the
# constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)

export OR_SEED = 7
