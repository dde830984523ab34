# drawn cells are those with a layout script
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(filter-out %.char.tcl,$(wildcard cells/*/*.tcl))))))
CONFIGS := central tidalclock
comma := ,

# each stage prints its time; the first failure stops the run
define timed
	@start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all cells extract char unit signoff test $(CONFIGS)

all: cells

cells:
	$(call timed,tclsh tidal.tcl build $(CELLS),build)

extract: cells
	$(call timed,signoff extract signoff/central.toml $(CELLS),extract)

char: extract
	$(call timed,tclsh tidal.tcl char -corner tt$(comma)ss $(CELLS),char)

unit:
	$(call timed,tclsh tests/all.tcl,unit tests)

$(CONFIGS): char
	$(call timed,signoff run signoff/$@.toml,$@ sign-off)

signoff: $(CONFIGS)

# unit tests, then build, extract, char and both sign-off runs, central first
test: unit
	$(MAKE) --no-print-directory signoff
