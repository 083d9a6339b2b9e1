export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# The netlist of make synth, the one that the power bench and the pre-route timing take, so
# that its selects keep their NAND gates
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQUENCER_ROOT)/build/rtl/sequencer_synth.v
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.03

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too. Strong tree buffers keep its latency,
# which every phase output carries, short.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -sink_clustering_max_diameter 100 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_8 \
  -dont_use_dummy_load

# the phase outputs drive one phase driver each, so no port buffers
export DONT_BUFFER_PORTS = 1

# The falling-edge flops' clock inverter is an inv_8 in the netlist, for the power bench, where
# it drives them all; the tree gives each flop its own copy, and an inv_1 is enough for one.
export PRE_CTS_TCL = $(SEQUENCER_ROOT)/flow/pre_cts.tcl

# the tree changes the output paths, so the constraints are read again and repaired once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# global routing writes its constraints with a symmetric clk2, so they are read again after it
export POST_GLOBAL_ROUTE_TCL = $(SEQUENCER_ROOT)/flow/post_global_route.tcl

# tracks on the cells' grid, and a lighter layer adjustment, for a faster route
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
