# ------------------------------------------------------------------------------
# config.mk  stock-flow settings of the channel logic
# ------------------------------------------------------------------------------

LOGIC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT     := $(abspath $(LOGIC_FLOW_DIR)/..)
LOGIC_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = yb_logic
export DESIGN_NICKNAME    = yb_logic
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/yb_logic.sv \
                            $(LOGIC_ROOT)/rtl/yb_ctrl.sv \
                            $(LOGIC_ROOT)/rtl/yb_trim.sv
export SDC_FILE           = $(LOGIC_FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The platform carries only the typical view, so both corners come from the PDK.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# With the default 1 um margin the last met4 strap lands 0.29 um from the met3
# pins on the die edge, under met3's 0.3 um spacing, and detailed routing
# cannot clear it.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The tree is built without repair, then the constraints are read again so the
# port budgets count from the registers' mean clock arrival before repair.
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW_DIR)/post_cts.tcl
export LOGIC_SDC_FILE         = $(LOGIC_FLOW_DIR)/constraint.sdc
