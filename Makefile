PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
SIGNOFF ?= signoff
export PDK_ROOT

CELLS := ebp_xor2_1 ebp_mux2_1 ebp_ser2_1 ebp_xdfrbpq_1
# Cells with a Liberty, whose models take their specify delays from it
CHARACTERISED := ebp_xor2_1 ebp_mux2_1 ebp_ser2_1 ebp_xdfrbpq_1
BENCH_KIT_CELLS := sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_inv_1 sg13g2_buf_1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
TYPICAL := typ_1p20V_25C
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
SITES := $(BUILD)/lef/ebpcell_sites.lef
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(SITES)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
TIMED_VERILOG := $(CHARACTERISED:%=$(BUILD)/verilog/%.v)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CHARACTERISED_EXTRACTED := $(CHARACTERISED:%=$(BUILD)/extracted/%.spice)
CHARACTERISED_LEF := $(CHARACTERISED:%=$(BUILD)/lef/%.lef)
KIT_EXTRACTED := $(BENCH_KIT_CELLS:%=$(BUILD)/extracted/%.spice)
TABLES := $(CORNERS:%=$(BUILD)/char/%.json)
LIB := $(CORNERS:%=$(BUILD)/lib/ebpcell_%.lib)
PCELLS := $(wildcard pcells/ebp/*.py)
CHAR := $(wildcard char/*.py) ebpcell/spice.py ebpcell/celldef.py
DEFINITIONS := $(CELLS:%=cells/%/cell.toml)
CHARACTERISED_DEFINITIONS := $(CHARACTERISED:%=cells/%/cell.toml)
TYPICAL_LIB := $(BUILD)/lib/ebpcell_$(TYPICAL).lib

TOUR := $(BUILD)/tour
TOUR_RESULTS := $(TOUR)/results/ihp-sg13g2/tour/base

.DELETE_ON_ERROR:
.PHONY: all venv views gds lef lib verilog extract tour update signoff check test clean
.SECONDARY: $(TABLES)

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

views: gds lef lib verilog

gds: $(GDS)

lef: $(LEF)

lib: $(LIB)

verilog: $(VERILOG)

# LAYOUT
$(BUILD)/gds/%.gds: cells/%/layout.py $(PCELLS) | $(VENV)/ready
	$(PYTHON) cells/$*/layout.py $@

# ABSTRACT
$(SITES): ebpcell/sites.py pcells/ebp/frame.py | $(VENV)/ready
	$(PYTHON) -m ebpcell.sites $@

.SECONDEXPANSION:
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.spice scripts/lefgen.tcl ebpcell/lefgen.py ebpcell/sites.py \
		pcells/ebp/frame.py | $(VENV)/ready
	$(PYTHON) -m ebpcell.lefgen $* $< cells/$*/$*.spice $@

# MODEL
# Only the characterised cells are in the typical Liberty, and vlog fails for a cell that it lacks.
$(TIMED_VERILOG): $(TYPICAL_LIB)
$(TIMED_VERILOG): LIBERTY := --liberty $(TYPICAL_LIB)

$(BUILD)/verilog/%.v: cells/%/cell.toml ebpcell/vlog.py ebpcell/celldef.py char/reader.py | $(VENV)/ready
	$(PYTHON) -m ebpcell.vlog $< $@ $(LIBERTY)

# EXTRACTION
# Kit cells that the benches place are extracted too, so that both sides of a comparison carry wiring.
extract: $(EXTRACTED) $(KIT_EXTRACTED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	$(SIGNOFF) extract signoff/ebpcell.toml $*

$(KIT_EXTRACTED):
	$(SIGNOFF) extract signoff/ebpcell.toml $(notdir $(basename $@))

# COMPARISON
# doc/comparison.rst from three runs, char.compare for the row cells, char.compare_slice for
# ebp_ser2_1 and char.compare_xdff for ebp_xdfrbpq_1, each in a folder of its own.
COMPARE_KIT_EXTRACTED := $(BUILD)/extracted/sg13g2_dfrbpq_1.spice $(BUILD)/extracted/sg13g2_sdfrbpq_1.spice
.PHONY: compare

compare: $(EXTRACTED) $(KIT_EXTRACTED) $(COMPARE_KIT_EXTRACTED) | $(VENV)/ready
	$(PYTHON) -m char.compare --out doc/comparison.rst --run $(BUILD)/compare
	$(PYTHON) -m char.compare_slice --out doc/comparison.rst --run $(BUILD)/compare_slice
	$(PYTHON) -m char.compare_xdff --out doc/comparison.rst --run $(BUILD)/compare_xdff

$(COMPARE_KIT_EXTRACTED):
	$(SIGNOFF) extract signoff/ebpcell.toml $(notdir $(basename $@))

# CHARACTERISATION
# Each corner's runs print their ngspice CPU time, which .ci/run adds up from the JSON files.
$(BUILD)/char/%.json: $(CHARACTERISED_EXTRACTED) $(CHAR) $(CHARACTERISED_DEFINITIONS) signoff/ebpcell.limits.toml \
		| $(VENV)/ready
	$(PYTHON) -m char.characterise --corner $* --cells $(CHARACTERISED) --out $@ --run $(BUILD)/char/$*

$(BUILD)/lib/ebpcell_%.lib: $(BUILD)/char/%.json $(CHARACTERISED_LEF) $(CHAR) | $(VENV)/ready
	$(PYTHON) -m char.liberty $< $@ --cells $(CHARACTERISED) --lef $(BUILD)/lef

# ROUTED TOUR
# The committed block is checked against the generator's output by signoff's rebuilt check. ORFS
# works in a run folder of its own under build/, and its log is kept there.
$(BUILD)/blocks/tour.v: blocks/tour/generate.py blocks/tour/config.mk signoff/ebpcell.toml $(DEFINITIONS) \
		$(wildcard lef/*.lef) | $(VENV)/ready
	mkdir -p $(dir $@)
	$(PYTHON) blocks/tour/generate.py --out $@

tour: $(TOUR)/placement.txt

$(TOUR_RESULTS)/6_final.odb: blocks/tour/tour.v blocks/tour/config.mk blocks/tour/constraint.sdc blocks/tour/abut.tcl $(GDS) \
		$(wildcard lef/*.lef) $(wildcard lib/*.lib) $(BUILD)/blocks/tour.v
	rm -rf $(TOUR)
	mkdir -p $(TOUR)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/tour/config.mk WORK_HOME=$(CURDIR)/$(TOUR) \
		> $(TOUR)/orfs.log 2>&1 || { tail -40 $(TOUR)/orfs.log; exit 1; }

$(TOUR)/placement.txt: $(TOUR_RESULTS)/6_final.odb blocks/tour/placement.py | $(VENV)/ready
	$(PYTHON) blocks/tour/placement.py $(TOUR_RESULTS)/6_final.def --config signoff/ebpcell.toml --report $@

# Copy the views just built over the committed ones, after a change to a cell.
update: lef lib verilog $(BUILD)/blocks/tour.v
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(BUILD)/blocks/tour.v blocks/tour/tour.v

signoff: venv views tour
	$(SIGNOFF) run signoff/ebpcell.toml

test: venv
	$(PYTHON) -m pytest -q tests

check: venv views tour
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/ebpcell.toml

clean:
	rm -rf $(BUILD)
