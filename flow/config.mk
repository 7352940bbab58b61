# DESIGN
export PLATFORM        = asap7
export DESIGN_NAME     = txlogic
export DESIGN_NICKNAME = txlogic

export FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The constraints are written at run time from the interface budget, and the
# hook after the clock tree reads them again under a name of its own, since
# the flow clears SDC_FILE by then.
export SDC_FILE = $(WORK_HOME)/txlogic.sdc
export RUN_SDC  = $(SDC_FILE)

# CELLS
# The slice and the lane's stand-in buffer on d are lvt, so the logic that
# drives the slice's pins is built from the same threshold and its timing
# moves across corners with theirs.
export ASAP7_USE_VT = LVT

# CORNERS
# Synthesis maps at the slow corner. Placement, the tree and routing repair
# setup at slow and hold at fast in one session.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
# With 10 ps of hold margin the d paths at fast came out 0.1 ps inside the
# budget's early edge: the final timing's 5 % early derate takes about 6 ps off
# their 117 ps, and the routed parasitics some more.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# PLACEMENT
# Timing-driven global placement aborts in OpenSTA's required-time search (an
# out-of-range index in RequiredCmp::requiredsSave under the resizer's
# rebuffering) on the logic with the FFE register, at any thread count. Timing
# is repaired after the clock tree and judged by the final OpenSTA runs.
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# Timing is repaired after the constraints are read again on the built tree,
# so that port budgets count from it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export IO_CONSTRAINTS   = $(FLOW_SOURCES)/pins.tcl
