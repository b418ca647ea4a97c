# Derlo clock qualifier on ihp-sg13g2
QUAL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = derlo_qual
export DESIGN_NICKNAME = derlo_qual
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QUAL_DIR)/../../rtl/derlo_qual.sv
export SDC_FILE = $(QUAL_DIR)/constraint.sdc

# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Place fill cells only. The decap cells break Metal1 spacing (M1.b).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
export NUM_CORES = 2
