# ------------------------------------------------------------------
# config.mk  calla_ctrl in the stock OpenROAD flow, sky130hd
# ------------------------------------------------------------------

# paths from this file, so a clone works wherever it lies
CALLA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CALLA_ROOT     := $(patsubst %/,%,$(dir $(CALLA_FLOW_DIR)))
CALLA_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = calla_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CALLA_ROOT)/rtl/calla_ctrl.sv
export SDC_FILE           = $(CALLA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Both corners are repaired in one session. The slow and fast libraries
# lie beyond the IP's 1.71 V to 1.89 V and -20 C to 70 C on either side.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(CALLA_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(CALLA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------- floorplan
# The power straps repeat every 27 um on met4 and met5, so the core
# spans three pitches in both axes. The search logic synthesises to
# about 2900 um2, near 36 % of the core.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100

export PLACE_DENSITY = 0.50
