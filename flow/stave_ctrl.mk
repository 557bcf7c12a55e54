export DESIGN_NAME = stave_ctrl
export DESIGN_NICKNAME = stave_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(STAVE_RTL)
export SDC_FILE = $(STAVE_SDC)
export SYNTH_HDL_FRONTEND = slang
# The platform takes abc's period from the SDC's first -period, which is a variable here, so the
# code's budget is given instead.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

# repair at both libraries, not at the typical one alone
export CORNERS = slow fast

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
# A site of space beside every cell leaves Metal2 room to reach the pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# a sg13g2_buf_4 at every port, the bank lines' driver that the benches assume
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_4

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export MAKE_TRACKS = $(STAVE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(STAVE_FLOW)/fastroute.tcl

# fill cells without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
