# hulmod_seq through the kit's stock OpenROAD flow (ORFS), platform ihp-sg13g2.
# Run by scripts/sequencer_flow.sh, which sets DESIGN_CONFIG to this file's absolute path and
# WORK_HOME to a folder of its own.

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = hulmod_seq
export DESIGN_NICKNAME = hulmod_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/hulmod_seq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC's path travels under a name of our own
export SEQ_SDC_FILE  = $(SEQ_FLOW_DIR)/constraint.sdc

# the kit's own Liberty; the flow repairs both extremes, synthesis maps at typical
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(SEQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# about 15 registers: a small square core at a modest utilisation, inside the platform's core ring
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55

# tracks on the cells' grid (0.48 across, 0.42 up) on Metal1 to Metal5, and a matching layer adjustment
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 sinks at most, and buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the tree: the SDC is read again once the tree exists, and timing is repaired then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# at most two threads for OpenROAD
export NUM_CORES = 2
