# PATHS
# DESIGN_CONFIG is this file, given with its full path by flow/run.py
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tap_decode
export PLATFORM    = ihp-sg13g2

# tap_decode and the tap_channel it instantiates for each channel
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tap_channel.sv $(PROJECT_ROOT)/rtl/tap_decode.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/tap_decode.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The kit's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# Decap cells break rule M1.b: fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
