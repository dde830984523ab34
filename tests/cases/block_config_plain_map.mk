# a configuration whose latch map the platform replaces
export DESIGN_NAME = small
export ADDITIONAL_TYP_LIBS = /somewhere/tidalclock_tt.lib
export LATCH_MAP_FILE = /somewhere/cells_latch.v
override export CLKGATE_MAP_FILE = /somewhere/cells_clkgate.v
