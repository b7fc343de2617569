PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
export PDK_ROOT

CELLS := ebp_xor2_1 ebp_mux2_1
BENCH_KIT_CELLS := sg13g2_xor2_1 sg13g2_inv_1
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
PCELLS := $(wildcard pcells/ebp/*.py)

.PHONY: all venv views gds lef verilog extract update signoff check test clean

all: views

# PYTHON ENVIRONMENT
# The venv sees the system's packages, so KLayout's module comes from the machine where it is
# installed and from PyPI where it is not.
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -c 'import klayout.db' 2>/dev/null \
		|| $(PYTHON) -m pip install -q --disable-pip-version-check 'klayout==0.30.*'
	touch $@

views: gds lef verilog

gds: $(GDS)

lef: $(LEF)

verilog: $(VERILOG)

# LAYOUT
$(BUILD)/gds/%.gds: cells/%/layout.py $(PCELLS) | $(VENV)/ready
	$(PYTHON) cells/$*/layout.py $@

# ABSTRACT
.SECONDEXPANSION:
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.spice scripts/lefgen.tcl ebpcell/lefgen.py | $(VENV)/ready
	$(PYTHON) -m ebpcell.lefgen $* $< cells/$*/$*.spice $@

# MODEL
$(BUILD)/verilog/%.v: cells/%/cell.toml ebpcell/vlog.py ebpcell/celldef.py | $(VENV)/ready
	$(PYTHON) -m ebpcell.vlog $< $@

# EXTRACTION
# Kit cells that the benches place are extracted too, so that both sides of a comparison carry wiring.
extract: $(GDS)
	$(SIGNOFF) extract signoff/ebpcell.toml $(CELLS) $(BENCH_KIT_CELLS)

# Copy the views just built over the committed ones, after a change to a cell.
update: lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

signoff: venv views
	$(SIGNOFF) run signoff/ebpcell.toml

test: venv
	$(PYTHON) -m pytest -q tests

check: venv views
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/ebpcell.toml

clean:
	rm -rf $(BUILD)
