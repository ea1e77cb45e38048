# ORFS configuration of the lipipe block, read from the repository's root

export DESIGN_NAME ?= pin_access
export PLATFORM = ihp-sg13g2

# netlist and constraints
export SYNTH_NETLIST_FILES = block/$(DESIGN_NAME).v
export SDC_FILE = block/$(DESIGN_NAME).sdc

# lipipe views
LIPIPE_CELLS = lipipe_bias lipipe_cdly lipipe_doenor2_1 lipipe_doenor4_1 lipipe_domor4_1
LIPIPE_LIBERTY ?= lib/lipipe_tt.lib

export ADDITIONAL_LEFS = $(foreach cell,$(LIPIPE_CELLS),lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(LIPIPE_CELLS),build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(LIPIPE_LIBERTY)

# The platform builds its Liberty list from the corner lists and never reads ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# work area and run
export WORK_HOME = build/block
export NUM_CORES ?= $(shell nproc)
export OR_SEED = 1

# floorplan
# The core is 210 sites by 27 rows (100.8 x 102.06 um) and starts six rows above the die's
# origin, which puts it on the Metal3 grid. The margin holds the platform's power ring.
export DIE_AREA = 0 0 145.92 147.42
export CORE_AREA = 22.56 22.68 123.36 124.74
export MAKE_TRACKS = block/tracks.tcl
export PRE_FLOORPLAN_TCL = block/preserve.tcl

# The table is read after the floorplan rather than through FOOTPRINT_TCL, because that hook
# makes the platform skip pin placement and load its pad cells.
export LIPIPE_PLACEMENT = block/$(DESIGN_NAME).place
export POST_FLOORPLAN_TCL = block/floorplan.tcl

# placement
export DONT_BUFFER_PORTS = 1

# routing
export POST_DETAIL_ROUTE_TCL = block/report_access.tcl
