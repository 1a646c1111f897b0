# pll_ctrl through the stock ORFS flow, platform ihp-sg13g2: synthesis, floorplan, placement,
# clock tree, routing. Run by flow/run.sh, which points WORK_HOME at build/flow.
# The flow's own `make lvs` fails as installed, so it is not run.

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

# SystemVerilog through yosys's built-in read_slang; the top is DESIGN_NAME
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 12500

# repair at both corners: slow 1.08 V 125 C and fast 1.32 V -40 C (the platform's Liberty)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
# room between the power rings and the pins on the die's edge: with the platform's 17.5 um the
# detailed router kept a Metal3 spacing violation between VDD and the clk80 pin there
export CORE_MARGIN = 25
export PLACE_DENSITY = 0.65

# the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid, and a layer adjustment of 0.3 for global routing
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
