# sulva_seq through the stock OpenROAD flow on sg13g2_stdcell
export DESIGN_NAME = sulva_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SEQ_ROOT)/rtl/sulva_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/sulva_seq.sdc

# slow and fast corners, both repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a small block with room for the repair buffers
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export GPL_TIMING_DRIVEN = 0

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# latch, delay chain and clock stop kept as drawn
# The grid skips cells that are dont_touch when it connects supplies, so the
# mark is lifted around that one step.
export PRE_FLOORPLAN_TCL = $(SEQ_ROOT)/flow/keep.tcl
export PRE_PDN_TCL = $(SEQ_ROOT)/flow/release.tcl
export POST_PDN_TCL = $(SEQ_ROOT)/flow/keep.tcl

# worst slacks of both corners after routing, for the flow bench
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/figures.tcl
