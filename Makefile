# drawn cells are those with a layout script
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl)))))
CONFIGS := central tidalclock

# each stage prints its time; the first failure stops the run
define timed
	@start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all cells unit signoff test $(CONFIGS)

all: cells

cells:
	$(call timed,tclsh tidal.tcl build $(CELLS),build)

unit:
	$(call timed,tclsh tests/all.tcl,unit tests)

$(CONFIGS): cells
	$(call timed,signoff run signoff/$@.toml,$@ sign-off)

signoff: $(CONFIGS)

# unit tests, then the cells and both sign-off runs, central first
test: unit
	$(MAKE) --no-print-directory signoff
