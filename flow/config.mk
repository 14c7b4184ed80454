export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

# One core, so that the flow keeps to its share beside the sign-off's other benches
export NUM_CORES = 1

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,sar_sets_pkg.sv sar_clock_gate.sv sar_ripple_stage.sv sar_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE  = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/pre_floorplan.tcl

# The outputs drive boundary cells a few um away inside the ADC, which the
# SDC loads stand for. Port buffers would add power and delay on CODE.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The Liberty fanout limit of 8 holds in the tree as well. Trees are built
# on the gated phase and frame clocks alone: CLK reaches two sinks and RDY's
# registers need it early rather than balanced, and a tree or latency
# balancing on CLK would run every cycle.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -dont_use_dummy_load -no_insertion_delay -buf_list sg13g2_buf_1 \
  -clk_nets {frame_gate.clk frame_clock}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
