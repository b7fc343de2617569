PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT

CELLS := ebp_xor2_1 ebp_mux2_1
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
PCELLS := $(wildcard pcells/ebp/*.py)

.PHONY: all views gds lef verilog extract update signoff check test clean

all: views

views: gds lef verilog

gds: $(GDS)

lef: $(LEF)

verilog: $(VERILOG)

# LAYOUT
$(BUILD)/gds/%.gds: cells/%/layout.py $(PCELLS)
	$(PYTHON) cells/$*/layout.py $@

# ABSTRACT
.SECONDEXPANSION:
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.spice scripts/lefgen.tcl ebpcell/lefgen.py
	$(PYTHON) -m ebpcell.lefgen $* $< cells/$*/$*.spice $@

# MODEL
$(BUILD)/verilog/%.v: cells/%/cell.toml ebpcell/vlog.py ebpcell/celldef.py
	$(PYTHON) -m ebpcell.vlog $< $@

# EXTRACTION
extract: $(GDS)
	$(SIGNOFF) extract signoff/ebpcell.toml $(CELLS)

# Copy the views just built over the committed ones, after a change to a cell.
update: lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

signoff: views
	$(SIGNOFF) run signoff/ebpcell.toml

test:
	$(PYTHON) -m pytest -q tests

check: views
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/ebpcell.toml

clean:
	rm -rf $(BUILD)
