# rx_logic on ihp-sg13g2, read by ORFS's Makefile (flow/flow.sh)
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = ihp-sg13g2

# DESIGN_DIR is set only after this file is read
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
ifeq ($(VERILOG_FILES),)
  $(error no RTL in $(PROJECT_DIR)/rtl)
endif
export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc

# The flow unsets SDC_FILE after synthesis, so the hooks read the SDC under a name of our own
export RX_LOGIC_SDC = $(SDC_FILE)

# Without it the platform takes clk250's 4 ns, the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/word_clock_buffer.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(FLOW_DIR)/post_pdn.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and its root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl
