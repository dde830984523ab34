# The central block's kit twin: the same RTL and constraints with the kit
# neighbours of the library's cells, for `make block-twin`. The platform's
# maps give sg13g2_dlhq_1 and sg13g2_dllrq_1 for the latches, and
# sg13g2_lgcp_1 for a clock gate only because OPENROAD_CLKGATE is defined.
TIDAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TIDAL_ROOT)/block/central/central.v
export SDC_FILE = $(TIDAL_ROOT)/block/central/central.sdc
export VERILOG_DEFINES = -DOPENROAD_CLKGATE

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export NUM_CORES = 2
