# ------------------------------------------------------------------
# config.mk    sam_ctrl through the stock flow on sky130hd
# ------------------------------------------------------------------
export DESIGN_NAME     = sam_ctrl
export DESIGN_NICKNAME = sam_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/sam_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/sam_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# The channel runs from 1.62 to 1.98 V and -40 to 125 C. At the kit's
# lowest supply inside that range, 1.60 V, the cells are slower at
# -40 C than at 100 C (temperature inversion), so ss at -40 C is the
# slow corner. ff at 1.95 V and -40 C is the fastest library. Neither
# reaches 1.98 V or 125 C, and the SDC's 5 % derate covers the rest.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
