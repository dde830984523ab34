# The central block for OpenROAD-flow-scripts on ihp-sg13g2, run from
# $(FLOW_HOME) by `tclsh tidal.tcl block` with WORK_HOME under build/block.
# A block team's design takes the library the same way; README.md, section
# Blocks, gives the traps.
TIDAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TIDAL_ROOT)/block/central/central.v
export SDC_FILE = $(TIDAL_ROOT)/block/central/central.sdc

# the library's views: the cells' LEF, the GDS that `build` draws, and one
# Liberty file per corner in the platform's per-corner lists (the platform
# reads no ADDITIONAL_LIBS); the library has no fast corner
export ADDITIONAL_LEFS = $(TIDAL_ROOT)/views/lef/tidal_dlhq_ll_1.lef \
    $(TIDAL_ROOT)/views/lef/tidal_icg_ll_2.lef
export ADDITIONAL_GDS = $(TIDAL_ROOT)/build/gds/tidal_dlhq_ll_1.gds \
    $(TIDAL_ROOT)/build/gds/tidal_icg_ll_2.gds
export ADDITIONAL_TYP_LIBS = $(TIDAL_ROOT)/views/lib/tidalclock_tt.lib
export ADDITIONAL_SLOW_LIBS = $(TIDAL_ROOT)/views/lib/tidalclock_ss.lib

# the platform assigns its own maps after reading this file, so without
# override the latches would quietly be the kit's and a clock gate a wire
override export LATCH_MAP_FILE = $(TIDAL_ROOT)/views/flow/cells_latch.v
override export CLKGATE_MAP_FILE = $(TIDAL_ROOT)/views/flow/cells_clkgate.v

# the kit's fill cells only: a decap cell beside a kit cell's edge pin
# broke M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# a fixed thread count, so that every machine runs the same flow
export NUM_CORES = 2
