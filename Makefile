# Diode-domino library build

SHELL := /bin/bash
BUILD := build
PLACEMENTS := $(wildcard tile/*.place)

# Each recipe line of a timed step reports its wall time
timed = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells arrays cell lef test owntests signoff pending clean

all: cells arrays

cells:
	tclsh gen/generate.tcl -build $(BUILD)

arrays: cells
	@for placement in $(PLACEMENTS); do \
		tclsh tile/tile.tcl $$placement -build $(BUILD) || exit 1; \
	done

# Remakes one cell's schematic and layout, never its characterisation
cell:
	@test -n "$(CELL)" || { echo "usage: make cell CELL=name"; exit 2; }
	@if [ -f tile/$(CELL).place ]; then \
		tclsh tile/tile.tcl tile/$(CELL).place -build $(BUILD); \
	else \
		tclsh gen/generate.tcl -build $(BUILD) $(CELL); \
	fi

# Copies the rebuilt abstracts into the committed views
lef: all
	cp $(BUILD)/lef/*.lef lef/

test:
	@$(call timed,build,$(MAKE) --no-print-directory all)
	@$(call timed,own tests,tclsh tests/all.tcl)
	@$(call timed,signoff,signoff run signoff/domino.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

owntests:
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)
