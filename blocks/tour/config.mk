TOUR_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_HOME := $(abspath $(TOUR_HOME)/../..)

export DESIGN_NAME = tour
export DESIGN_NICKNAME = tour
export PLATFORM = ihp-sg13g2

# NETLIST
# The block is structural, so ORFS takes it as the synthesised netlist and Yosys maps nothing.
export VERILOG_FILES = $(TOUR_HOME)/tour.v
export SYNTH_NETLIST_FILES = $(TOUR_HOME)/tour.v
export SDC_FILE = $(TOUR_HOME)/constraint.sdc

# OUR CELLS
export ADDITIONAL_LEFS = $(PROJECT_HOME)/lef/ebpcell_sites.lef $(wildcard $(PROJECT_HOME)/lef/ebp_*.lef)
export ADDITIONAL_GDS = $(wildcard $(PROJECT_HOME)/build/gds/ebp_*.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_HOME)/lib/ebpcell_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_HOME)/lib/ebpcell_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_HOME)/lib/ebpcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# The platform's power ring and TopMetal straps need a core about 55 um on a side, far more than the
# cells fill, so a high placement density keeps the cells together and beside each other.
export DIE_AREA = 0 0 96.96 98.28
export CORE_AREA = 18.24 18.9 78.72 79.38
export PLACE_DENSITY = 0.85
export POST_DETAIL_PLACE_TCL = $(TOUR_HOME)/abut.tcl
export OR_SEED = 1
