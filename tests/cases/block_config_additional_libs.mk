# a configuration that names its Liberty in the list the platform ignores
export DESIGN_NAME = small
export ADDITIONAL_LIBS = /somewhere/tidalclock_tt.lib
override export LATCH_MAP_FILE = /somewhere/cells_latch.v
