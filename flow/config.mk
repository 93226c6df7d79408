# ------------------------------------------------------------------
# config.mk  junrail_ctrl on the stock asap7 flow
# ------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = junrail_ctrl
export DESIGN_NICKNAME     = junrail_ctrl

FLOW_DIR                  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES       = $(addprefix $(FLOW_DIR)../,$(shell cat $(FLOW_DIR)../rtl/sources.f))
export SDC_FILE            = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---------------------------------------------------------------- corners
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
# Margins in ps, as the kit's Liberty
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION    = 45
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.60
