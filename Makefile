# Diode-domino library build

SHELL := /bin/bash
BUILD := build
PLACEMENTS := $(wildcard tile/*.place)
LEAF_CELLS := $(shell awk '$$1 == "cell" {print $$2}' library.tcl)
FOOTER_CELLS := $(shell awk '$$1 == "footer" {print $$2}' library.tcl)

# Each recipe line of a timed step reports its wall time and the user and
# system time of every process it ran, so that core-minutes can be read off
timed = TIMEFORMAT="stage $(1): %R s wall, %U s user, %S s system"; time { $(2); }

.PHONY: all layouts cells arrays characterisation cell views test owntests clean

all: layouts characterisation

layouts: cells arrays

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

# Liberty at every corner of the locked specification and the Verilog
# models, from the layouts already in build/. The footer columns are
# extracted as well, for the switch bench's own tests.
characterisation:
	signoff extract signoff/domino.toml $(LEAF_CELLS) $(FOOTER_CELLS)
	tclsh char/char.tcl -build $(BUILD)
	tclsh gen/verilog.tcl -lib $(BUILD)/lib -out $(BUILD)/verilog

# Copies the rebuilt views into the committed ones and writes the
# datasheets. A footer's page quotes the switch bench's figures, so the
# bench is run first.
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	signoff sim signoff/domino.toml switch
	tclsh gen/datasheet.tcl -build $(BUILD)

test:
	@$(call timed,build,$(MAKE) --no-print-directory layouts)
	@$(call timed,characterisation,$(MAKE) --no-print-directory characterisation)
	@$(call timed,own tests,tclsh tests/all.tcl)
	@$(call timed,signoff,signoff run signoff/domino.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

owntests:
	tclsh tests/all.tcl

clean:
	rm -rf $(BUILD)
