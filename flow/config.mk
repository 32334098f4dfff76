# Calibration search on IHP SG13G2
export DESIGN_NAME = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AMPCAL_ROOT)/logic/cal_search.sv
export SDC_FILE = $(AMPCAL_ROOT)/flow/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty fanout of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and no decap cells as fill
export MAKE_TRACKS = $(AMPCAL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(AMPCAL_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
