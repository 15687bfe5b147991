export DESIGN_NAME     = zapduo_ctrl
export DESIGN_NICKNAME = zapduo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CTRL_RTL)
export SDC_FILE      = $(CTRL_FLOW_DIR)/zapduo_ctrl.sdc

# repair at both liberty corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 90 um core, room for straps
export DIE_AREA  = 0 0 125 125
export CORE_AREA = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.5

# fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
