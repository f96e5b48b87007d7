# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of antrate_dig on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------ design
export DESIGN_NAME        = antrate_dig
export DESIGN_NICKNAME    = antrate_dig
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/antrate_dig.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc can hang in Yosys's generic pass, so that pass runs without it. The
# flow's own cell mapping still calls abc, under the short TMPDIR that
# run.sh sets.
export SYNTH_ARGS         = -noabc

# Icarus's SDF annotator takes every dot in a cell name for a level of
# hierarchy, so the flattened names join their levels with an underscore.
export SYNTH_HIER_SEPARATOR = _

# ------------------------------------------------------------ corners
# The slow view (1.60 V, 100 C) and the fast one (1.95 V, -40 C) are the
# nearest kit views that enclose 1.7 V to 1.9 V and -20 C to 85 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# ------------------------------------------------------------ floorplan and placement
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------ clock tree
# At fs2 the tree needs no strong drive, and the skew between the free and
# the gated clock matters only for hold, which repair_timing fixes on the
# data paths. The default clkbuf_16, in the tree and in the delay buffers
# that balanced the two clocks, drew half of the logic's power while
# converting. CTS_ARGS replaces the flow's own arguments, so those are
# repeated here.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_4 -no_insertion_delay

# ------------------------------------------------------------ routing and finish
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
