KUNQGEN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
include $(KUNQGEN_ROOT)/rtl/sources.mk

export PLATFORM            = asap7
export DESIGN_NAME         = kunqgen_logic
export DESIGN_NICKNAME     = kunqgen_logic
export VERILOG_FILES       = $(addprefix $(KUNQGEN_ROOT)/rtl/,$(SOURCES))
export SDC_FILE            = $(KUNQGEN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# synthesis maps at the slow corner, repair runs at both
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20

export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60

export TMPDIR              = /tmp
