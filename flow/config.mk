# tx_logic through the stock OpenROAD flow on ihp-sg13g2 (python3 -m slotdriver.flow)

export TX_FLOW ?= $(abspath $(dir $(DESIGN_CONFIG)))
export TX_ROOT ?= $(abspath $(TX_FLOW)/..)

export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM = ihp-sg13g2

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(TX_ROOT)/rtl/*.sv))
export SDC_FILE = $(TX_FLOW)/tx_logic.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this one
export TX_SDC = $(SDC_FILE)
# CK312's period, which the SDC holds in a variable that the platform's own search misses
export ABC_CLOCK_PERIOD_IN_PS = 3200

# Floorplan and placement. 40 % leaves room for the hold buffers and keeps detailed routing short.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# Timing-driven global placement is off: its rebuffering aborted in RequiredCmp::requiredsSave with
# both Liberty corners, the cell derate and the divided clock in one session.
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS = $(TX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TX_FLOW)/fastroute.tcl

# Both Liberty corners are repaired in one run. 150 ps of hold margin keep the one-corner sessions on
# the final extraction above zero after routing has added its wire, with the tracking logic's deeper
# WCLK tree.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# Clock tree. Liberty's fanout limit of 8 binds the tree, so leaves take 8 sinks at most. The root
# needs a buffer distance, and 50 to 200 um served on this kit.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(TX_FLOW)/pre_cts.tcl
export POST_CTS_TCL = $(TX_FLOW)/post_cts.tcl
# Timing is repaired in POST_CTS_TCL, once the SDC is read again against the built tree
export SKIP_CTS_REPAIR_TIMING = 1

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
