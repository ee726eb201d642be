export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer

# NETLIST
# The project's own synthesis, the netlist that the SPICE and Icarus views are written from
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/sequencer_synth.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/flow.tcl
# Without FASTROUTE_TCL the flow takes this adjustment for every routing layer
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# PLACEMENT
# Timing-driven placement removes buffers, and the netlist's buffers are part of the handshake
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# From clk itself the tree builder follows the handshake's gates and crashes: the tree starts at the capture clock
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets out_clk
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/flow.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/flow.tcl
export HOLD_SLACK_MARGIN = 0.1

# GLOBAL ROUTE
# The racing cells are dont_touch from the clock tree on, which the route step's repair cannot buffer around
export SKIP_INCREMENTAL_REPAIR = 1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# It shares the machine with many simulations
export NUM_CORES = 1
