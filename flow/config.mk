# sram_seq: ORFS configuration for ihp-sg13g2 (stock flow; flow/run.sh passes the paths)
export PLATFORM     = ihp-sg13g2
export DESIGN_NAME  = sram_seq
export DESIGN_NICKNAME = sram_seq

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SEQ_ROOT)/rtl/sram_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/sram_seq.sdc
# the SDC again after the clock tree, under a name of our own (SDC_FILE is unset by then)
export SEQ_SDC       = $(SEQ_ROOT)/flow/sram_seq.sdc

# both library corners in every repair
export CORNERS = slow fast

# a small block inside the macro: about 30 flip-flops and their logic, rails and TopMetal1
# stripes only (flow/pdn.tcl), so a margin of a few sites
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
export CORE_MARGIN      = 2
export PDN_TCL          = $(SEQ_ROOT)/flow/pdn.tcl

# clock tree: clusters of 8 at most (the Liberty fanout limit of 8 binds the tree too), a buffer
# distance for the root; no delay buffers to match the gated branches' latency (every path
# between the two edges has half a period) and no dummy loads: each would toggle at CLK4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -no_insertion_delay -dont_use_dummy_load

# once the tree is built, flow/post_cts.tcl takes the buffers off the small clock nets and
# repairs timing at both corners
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(SEQ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# tracks on the cells' grid (0.48 in x, 0.42 in y, Metal1 to Metal5) and a 0.3 layer adjustment
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# one tie cell for the capture registers' unused reset pins (the flow's default gives each pin a
# tie cell of its own: 22 cells, 88 transistors that every whole-circuit bench evaluates)
export SKIP_REPAIR_TIE_FANOUT = 1

# fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no buffers at the ports: the outputs drive the core's gates next to the block, and a buffer at
# each would switch with it
export DONT_BUFFER_PORTS = 1
