# ==============================================================================
# config.mk   stock flow settings of the phase logic
# ==============================================================================
FLOW_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = phase_logic
export DESIGN_NICKNAME = phase_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/rtl/phase_clock_gate.sv \
                       $(LOGIC_DIR)/rtl/phase_register.sv \
                       $(LOGIC_DIR)/rtl/phase_encoder.sv \
                       $(LOGIC_DIR)/rtl/phase_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Timing repair sees one corner unless both are listed.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The stock grid needs a core about 60 um wide for its TopMetal1 straps, so
# the core is set by area rather than by utilization.
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 20 20 100 100
export PLACE_DENSITY = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill to keep the routed layout clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
