# a configuration whose clock-gate map the platform replaces
export DESIGN_NAME = small
# ADDITIONAL_LIBS is named only in this comment
override export LATCH_MAP_FILE = /somewhere/cells_latch.v
CLKGATE_MAP_FILE := /somewhere/cells_clkgate.v
