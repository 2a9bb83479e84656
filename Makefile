# ==============================================================================
# Makefile : netlists, comparator layout, controller build and tests
# ==============================================================================

BUILD      := build
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS   := $(patsubst design/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
PYTHON     ?= python3

.PHONY: all netlists layout layout-image rtl flow bridge-delays pin-loads trim-settle requirements convert crossings records plots datasheet test clean

all: netlists layout rtl

# ------------------------------------------------------------------------------
# Python requirements
# ------------------------------------------------------------------------------

requirements: $(BUILD)/requirements.done

$(BUILD)/requirements.done: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $<
	@touch $@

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
# Comparator layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/comparator.gds

# The script writes into the folder that Magic starts in.
$(BUILD)/layout/comparator.gds: design/comparator_layout.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >magic.log 2>&1 </dev/null
	@test -s $@ || (grep -i error $(@D)/magic.log; echo "$@: not written"; exit 1)

layout-image: doc/comparator_layout.png

doc/comparator_layout.png: $(BUILD)/layout/comparator.gds doc/layout_image.py
	klayout -zz -r doc/layout_image.py -rd gds=$< -rd png=$@

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

RTL       := rtl/controller.sv rtl/clock_gate_model.sv
RTL_BUILD := $(BUILD)/rtl

# The controller bench compiles its own testbenches, so that a patched RTL is always the one tested.
rtl: $(RTL_BUILD)/controller_cosim.vvp

# The cosimulation image keeps a lower-case name, because ngspice lowers the case of sim_args.
$(RTL_BUILD)/controller_cosim.vvp: $(RTL) rtl/controller_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s controller_cosim $^

# ------------------------------------------------------------------------------
# Controller through ORFS
# ------------------------------------------------------------------------------

# The flow works in build/flow and leaves the stock flow untouched. The flow
# bench fails once the routed delays move from the committed table.
flow:
	$(PYTHON) -m satvo.flow

bridge-delays:
	$(PYTHON) -m satvo.flow --write benches/controller_delays.inc

# ------------------------------------------------------------------------------
# Loads of the controller's analog outputs
# ------------------------------------------------------------------------------

# The pins bench simulates each satvo_analog input that the controller drives at
# every corner, and the largest capacitance, with a route estimate, goes to the flow.
pin-loads: all requirements
	signoff sim signoff/satvo.toml pins --out $(BUILD)/pins
	$(PYTHON) -m satvo.pins --write flow/loads.tcl $(BUILD)/pins/spec/pins/*

# ------------------------------------------------------------------------------
# Lead of TRIM on the comparator's clock
# ------------------------------------------------------------------------------

# The trim_settle bench finds the least lead at which the comparator's first
# decision after a trim code change has settled, at every corner and common
# mode and at the slow corner at 85 C, where the comparator's reset is slowest,
# and the largest goes to the flow's constraints. A run that misses the present
# constraint still prints its lead, so the exit codes of signoff are not taken.
trim-settle: all requirements
	-signoff sim signoff/satvo.toml trim_settle --out $(BUILD)/settle/corners
	-signoff sim signoff/satvo.toml trim_settle --corner ss_cold --at temp=85 --out $(BUILD)/settle/hot
	$(PYTHON) -m satvo.settle --write flow/trim_settle.tcl $(BUILD)/settle/corners/spec/trim_settle/* \
	    $(BUILD)/settle/hot/spec/trim_settle/*

# ------------------------------------------------------------------------------
# Whole converter at the typical corner, printing its eight codes
# ------------------------------------------------------------------------------

convert: all requirements
	signoff sim signoff/satvo.toml converter --corner tt --out $(BUILD)/convert

# ------------------------------------------------------------------------------
# Corner crossings, outside CI, recorded in doc/crossings.rst
# ------------------------------------------------------------------------------

CORES ?= 8

crossings: all
	$(PYTHON) doc/crossings.py -j $(CORES)

# ------------------------------------------------------------------------------
# Long model records, outside CI, recorded in doc/records.rst
# ------------------------------------------------------------------------------

# OFFSET_SIGMA is the calibration bench's offset_before_trim sigma on the extracted
# comparator. Model run folders are named as RECORD_CORNERS="--run tt=FOLDER ...";
# the default is the typical test case, because no model run folder holds
# parameters.json yet.
RECORD_CORNERS ?= --parameters tt=tests/cases/model_typical.json
OFFSET_SIGMA   ?= 4.17e-3

records: requirements
	$(PYTHON) -m satvo.records $(RECORD_CORNERS) --offset-sigma $(OFFSET_SIGMA) --out $(BUILD)/records

# ------------------------------------------------------------------------------
# Datasheet curves and table from a named sign-off run and the model records
# ------------------------------------------------------------------------------

RUN      ?= $(BUILD)/signoff/satvo
RUN_NAME ?= the sign-off run in $(RUN)

plots: requirements
	$(PYTHON) -m pip install -q --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run $(RUN) --records $(BUILD)/records/tt

datasheet:
	$(PYTHON) doc/datasheet_table.py --run $(RUN) --name "$(RUN_NAME)"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all requirements
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
