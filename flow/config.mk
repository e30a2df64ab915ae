export DESIGN_NAME = wphy_byte
export PLATFORM    = sky130hd

FLOW_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
WPHY_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(WPHY_ROOT)/rtl/wphy_pkg.sv \
                       $(filter-out $(WPHY_ROOT)/rtl/wphy_pkg.sv,$(sort $(wildcard $(WPHY_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs.
export WPHY_SDC      = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The kit's half- and full-adder cells make ripple carries, which took the 24-bit time-out counts past 8 ns
# at the slow corner, so adders are left to abc.
export ADDER_MAP_FILE =

# FLOORPLAN AND PLACEMENT
# Padded cells, routability-driven placement and 30 % utilisation took the router's first pass from 13,700
# violations and three CPU hours (trial flow5) to 10,100 and 66 CPU minutes, and pin access from 14 to 5.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.45
export IO_CONSTRAINTS    = $(FLOW_DIR)/io.tcl
# Timing-driven global placement pulls the cells of the longest clk_word paths together, so the repair
# after global routing starts from a shorter path and ends with positive slack (trial flow25 against
# flow24 on the same logic).
export GPL_TIMING_DRIVEN = 1
export GPL_ROUTABILITY_DRIVEN = 1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
# The gearbox window's cells are built and placed by the d and ck250 ports before global placement.
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/window_place.tcl

# TIMING REPAIR
# The tree is built before the port budgets can count from its mean arrival, so the repair after the
# tree runs in POST_CTS_TCL, once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.1
# The repair's last pass on the endpoints that are still failing stays on.
export SKIP_LAST_GASP         = 0

# Delay cells stay out of buffering, so that the reset tree and the port buffers are built of buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__dlymetal6s*

# REPORTS AND ROUTING
# The flow's own metrics pass times every path from every port, which a block this size does not need, and
# the router's iterations are bounded so that a run that cannot close stops early.
export SKIP_REPORT_METRICS          = 1
export DETAILED_ROUTE_END_ITERATION = 12

# Up to three antenna repairs after detailed routing, for the nets whose routes came out longer than the
# global router's. One left two nets over their ratio (trial flow14).
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
export OR_SEED = 7
