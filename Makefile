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
# `make cells`), beside the kit latch's schematic, each in a copy of the
# project under build/study; a missed row is a result, a voided run a failure
STUDY := $(sort $(basename $(notdir $(wildcard cells/tidal_dlhq_ll_1/study/*.cdl)))) chosen

study:
	@for name in $(STUDY); do \
	    dir=build/study/$$name; rm -rf $$dir; mkdir -p $$dir/build/cdl; \
	    cp -r benches cells lib signoff views tidal.tcl $$dir; \
	    if [ $$name = chosen ]; then source=build/cdl/tidal_dlhq_ll_1.cdl; \
	    else source=cells/tidal_dlhq_ll_1/study/$$name.cdl; fi; \
	    cp $$source $$dir/build/cdl/tidal_dlhq_ll_1.cdl || exit 1; \
	    echo "study $$name"; \
	    (cd $$dir && signoff sim signoff/central.toml compare_dlhq_ll_1 hold_dlhq_ll_1 --schematic -j 4) \
	        > build/study/$$name.txt 2>&1; \
	    rows=$$(grep -c '^row dlhq_ll_1_.*: [-0-9.]* \(ratio\|ns\)' build/study/$$name.txt); \
	    [ "$$rows" = 5 ] || { cat build/study/$$name.txt; exit 1; }; \
	    grep '^row ' build/study/$$name.txt; \
	done
