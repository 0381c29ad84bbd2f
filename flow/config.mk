# ============================================================================
# config.mk  ORFS configuration of the wake-up sequencer
# ============================================================================

export DESIGN_NAME     = rotsa_seq
export DESIGN_NICKNAME = rotsa_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/rotsa_seq.sv
export SDC_FILE           = $(DESIGN_DIR)/rotsa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named here. Of the kit's
# hd Liberty, ss at -40 C and 1.60 V is the slowest (dfrtp_1 clock to Q) and
# ff at -40 C and 1.95 V the fastest. Note that the kit has none at 1.98 V,
# the top of the supply range.

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60
