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

# A site of space either side of every cell spares the router most of its pin access work, which
# costs more than the placement it widens.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair effort
# The block closes with slack to spare, so these only bound the work on a design that fails timing.
export TNS_END_PERCENT     = 5
export SKIP_LAST_GASP      = 1

# the flow's own stage reports are not read; the bench times the routed netlist itself
export SKIP_REPORT_METRICS = 1

export TMPDIR              = /tmp
