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
# OpenROAD starts the core with an unflipped CoreSite row, whose lower rail is VSS, and lays an
# ebp_dh row on every second CoreSite row from there, in R0 and MX by turns. The core is 16 rows
# high, an even count, so that the top ebp_dh row also ends on the core's last rail.
export DIE_AREA = 0 0 96.96 98.28
export CORE_AREA = 18.24 18.9 78.72 79.38
export ADDITIONAL_SITES = ebp_dh
export PLACE_DENSITY = 0.85
export POST_DETAIL_PLACE_TCL = $(TOUR_HOME)/abut.tcl
export OR_SEED = 1

# THREADS
# With a thread for every core, global placement spun for 23 s on a 0.2 s job whenever two other
# jobs held cores, so OpenROAD takes the two cores that the tour is budgeted for.
export NUM_CORES = 2
