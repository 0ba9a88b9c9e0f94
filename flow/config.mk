# grey_ring_logic on ihp-sg13g2, stock ORFS
export DESIGN_NAME = grey_ring_logic
export DESIGN_NICKNAME = grey_ring_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(GREY_RING_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GREY_RING_ROOT)/flow/constraint.sdc
export GREY_RING_SDC = $(GREY_RING_ROOT)/flow/constraint.sdc

# Corners and margins
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.62
export MAKE_TRACKS = $(GREY_RING_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(GREY_RING_ROOT)/flow/fastroute.tcl
export POST_FLOORPLAN_TCL = $(GREY_RING_ROOT)/flow/bank_columns.tcl

# The t and ck nets go straight from the pins to the cells.
export DONT_BUFFER_PORTS = 1

# Clock trees on clk and the lap buffer's output only
# Liberty's fanout limit of 8 holds on the clock trees as well. The tree builder picks buf_16 when left
# alone, and on the lap clock those cost more than the counter they drive.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets {clk lap_clk} -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
  -root_buf sg13g2_buf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GREY_RING_ROOT)/flow/post_cts.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
