export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# NETLIST
# The flow takes the mapped netlist of synth/sequencer.tcl, the one that the SPICE benches simulate.
export SYNTH_NETLIST_FILES = $(ROOT_DIR)/build/sequencer/sequencer.v
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the hook after the tree reads the
# SDC again under a name of its own.
export SEQUENCER_SDC = $(FLOW_DIR)/sequencer.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# The die is sized for one met4 and one met5 stripe of the stock grid, not for the cells.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# PLACEMENT AND REPAIR
# The buf_4 pin drivers already drive the outputs, so the flow adds no port buffers.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Timing repair waits for the port budgets that count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# PD and RST_N gate the clock ahead of the budgets' reference pin, where the flow's own path
# reports never end.
export SKIP_REPORT_METRICS = 1
