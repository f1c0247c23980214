# ==============================================================================
# config.mk      sequencer settings for the stock flow
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cirhold_sequencer
export DESIGN_NICKNAME = cirhold_sequencer
export PLATFORM        = sky130hd

# The project's own synthesis is placed, because it keeps the word-line and
# precharge registers apart, which the flow's synthesis would merge.
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/sequencer/cirhold_sequencer.v
export SDC_FILE            = $(FLOW_DIR)/sequencer.sdc

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The ports are left unbuffered. The macro's own transistor buffers drive and
# take every pin, and a port buffer costs 0.2 to 0.5 ns on the clear from done
# and on every output. Placement at 45% and 60% gave the same timing.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION  = 25
export PLACE_DENSITY     = 0.60

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------
# The flow repairs a single corner unless both are named.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Only clk gets a tree. The macro's clock buffer drives the seven launch
# registers on launch_clk directly, because the tree builder gave even these
# seven sinks a root and two leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# The port delays count from the built tree, so timing is repaired once the
# tree exists, by the post-CTS step, and not by the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
