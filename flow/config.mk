# zapduo_ctrl through the kit's stock OpenROAD-flow-scripts (ihp-sg13g2).  Read by flow/run.sh,
# which sets CTRL_FLOW_DIR (this folder) and CTRL_RTL (rtl/zapduo_ctrl.sv) and runs the flow in a
# work folder of its own under build/ (or $SIGNOFF_DIR).
export DESIGN_NAME     = zapduo_ctrl
export DESIGN_NICKNAME = zapduo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CTRL_RTL)
export SDC_FILE      = $(CTRL_FLOW_DIR)/zapduo_ctrl.sdc

# The stock flow repairs at both Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C),
# the platform's SLOW_LIB_FILES and FAST_LIB_FILES; a little hold margin beyond zero.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 27 registers and about 40 gates, 1870 um2 of cells (the kit's flops are 49 um2 each): a 90 um
# square core (23 % used; the platform's TopMetal1 straps need the width) inside its 17.5 um
# margin for the supply ring.
export DIE_AREA  = 0 0 125 125
export CORE_AREA = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.5

# ihp-sg13g2: Liberty's fanout limit of 8 binds the clock tree too (leaf clusters of 8 at most,
# buffers every 100 um from the root); routing tracks on the cells' grid and a 0.3 layer
# adjustment; filler without decap cells.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS      = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
