# ==============================================================================
# Makefile : netlists, controller build and tests
# ==============================================================================

BUILD      := build
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS   := $(patsubst design/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
PYTHON     ?= python3

.PHONY: all netlists rtl test clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# Every schematic is netlisted as a subcircuit, so that benches can include any level.
$(BUILD)/xschem/%.spice: design/%.sch $(wildcard design/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

rtl:

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
