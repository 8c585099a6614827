# nelquad controller, ORFS configuration

export DESIGN_NAME     = nelquad_ctrl
export DESIGN_NICKNAME = nelquad_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(NELQUAD_ROOT)/rtl/*.sv))
export SDC_FILE           = $(NELQUAD_ROOT)/flow/nelquad_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform looks for ABC's period as a number in the SDC, which uses variables, so clk90's
# period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 11111

# repair and report at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45

# A free site beside each cell gives the router room to reach Metal1 pins on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing on the cells' grid
export MAKE_TRACKS   = $(NELQUAD_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NELQUAD_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
