# the kit is checked before anything runs
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error PDK_ROOT=$(PDK_ROOT) has no ihp-sg13g2 folder)
endif

# the library's drawn cells and their nearest kit cells
CELLS := $(shell tclsh tidal.tcl cells)
NEIGHBOURS := $(shell tclsh tidal.tcl cells -neighbours)
CONFIGS := central tidalclock
comma := ,

# each stage prints its time; the first failure stops the run
define timed
	@start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all cells extract char views unit simtest block block-twin block-picture signoff test study $(CONFIGS)

all: cells

cells:
	$(call timed,tclsh tidal.tcl build $(CELLS),build)

extract: cells
	$(call timed,signoff extract signoff/central.toml $(CELLS) $(NEIGHBOURS),extract)

char: extract
	$(call timed,tclsh tidal.tcl char -corner tt$(comma)ss $(CELLS),char)

# copies the built LEF, Liberty and Verilog into views/ for a commit; CI
# never runs it
views:
	tclsh tidal.tcl views $(CELLS)

unit:
	$(call timed,tclsh tests/all.tcl -notfile 'sim_*.test routed.test',unit tests)

# tests that simulate the extracted cells
simtest: extract
	$(call timed,tclsh tests/all.tcl -file 'sim_*.test',simulation tests)

# the central block through OpenROAD-flow-scripts, then the block test on
# its routed netlist
block: char
	$(call timed,tclsh tidal.tcl block && tclsh tests/all.tcl -file routed.test,block)

# the block's kit twin for doc/block.rst, after `make block`; CI never runs it
block-twin:
	$(call timed,tclsh tidal.tcl block -twin,block twin)

# doc/block.png, the routed block as the flow's finish step draws it, made
# smaller with ImageMagick for the repository; after `make block`
block-picture:
	convert build/block/central/reports/ihp-sg13g2/central/base/final_routing.webp.png \
	    -resize 480x480 -colors 32 doc/block.png

$(CONFIGS): block
	$(call timed,signoff run signoff/$@.toml,$@ sign-off)

signoff: $(CONFIGS)

# unit tests, then build, extract, the simulation tests, char, the block and
# both sign-off runs, central first
test: unit
	$(MAKE) --no-print-directory simtest signoff

# the sizing study of doc/leakage_study.rst: the compare and hold benches on
# each candidate's schematic netlist and on the chosen schematic's (from
# `make cells`), beside the kit cell's schematic, each in a copy of the
# project under build/study; a missed row is a result, a voided run a failure
STUDY_CELL := tidal_dlhq_ll_1
STUDY_NAME = $(STUDY_CELL:tidal_%=%)
STUDY = $(sort $(basename $(notdir $(wildcard cells/$(STUDY_CELL)/study/*.cdl)))) chosen

study:
	@for name in $(STUDY); do \
	    dir=build/study/$(STUDY_CELL)/$$name; rm -rf $$dir; mkdir -p $$dir/build/cdl; \
	    cp -r benches cells lib signoff views tidal.tcl $$dir; \
	    if [ $$name = chosen ]; then source=build/cdl/$(STUDY_CELL).cdl; \
	    else source=cells/$(STUDY_CELL)/study/$$name.cdl; fi; \
	    cp $$source $$dir/build/cdl/$(STUDY_CELL).cdl || exit 1; \
	    echo "study $(STUDY_CELL) $$name"; \
	    (cd $$dir && signoff sim signoff/central.toml compare_$(STUDY_NAME) hold_$(STUDY_NAME) --schematic -j 4) \
	        > build/study/$(STUDY_CELL)/$$name.txt 2>&1; \
	    rows=$$(grep -c '^row $(STUDY_NAME)_.*: [-0-9.]* \(ratio\|ns\)' build/study/$(STUDY_CELL)/$$name.txt); \
	    [ "$$rows" = 5 ] || { cat build/study/$(STUDY_CELL)/$$name.txt; exit 1; }; \
	    grep '^row ' build/study/$(STUDY_CELL)/$$name.txt; \
	done
