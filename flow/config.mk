# ---------------------------------------------------------------------------
# config.mk   ORFS design settings of pll_ctrl on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl
export PLATFORM             = sky130hd

# The same sources and include folder as Verilator and Icarus
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl

export SDC_FILE             = $(FLOW_DIR)/pll_ctrl.sdc
export PLL_CTRL_SDC         = $(FLOW_DIR)/pll_ctrl.sdc

# ABC reads the period in ps, and the parse of the SDC would give it in ns
export ABC_CLOCK_PERIOD_IN_PS = 14000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan, placement and clock tree
# ---------------------------------------------------------------------------

export CORE_UTILIZATION     = 40
export PLACE_DENSITY        = 0.60

# The trees drive about 370 registers, and the stock buffer list
# builds them of clkbuf_16 only, which costs power the load does not need.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------

# The stock repair after the tree runs before the port budgets are moved to
# the registers' mean clock arrival, so it is replaced by post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN    = 0.1

# ---------------------------------------------------------------------------
# Tie cell padding
# ---------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/tie_padding.tcl

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# signoff books one core for this bench, so the flow runs one thread
export NUM_CORES            = 1
