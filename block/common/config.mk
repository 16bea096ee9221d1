# Block flow settings of both configurations

COMMON_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(COMMON_HOME)/../..)

export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BLOCK_HOME)/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# Project views
# Override the platform's own settings, because its config.mk is read after this one
# and assigns several of them without ?=
override export SC_LEF = $(PROJECT_HOME)/lef/hv_site.lef
override export ADDITIONAL_LEFS = $(BLOCK_CELLS:%=$(PROJECT_HOME)/lef/%.lef)
override export LIB_FILES = $(PROJECT_HOME)/$(BLOCK_LIBERTY)
override export GDS_FILES = $(BLOCK_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)
override export PLACE_SITE = HvSite
override export DONT_USE_CELLS = $(BLOCK_DONT_USE)
override export FILL_CELLS = fill_8 fill_4 fill_2 fill_1

# Buffer choices (O5)
override export MIN_BUF_CELL_AND_PORTS = buf_4 A Y
override export ABC_DRIVER_CELL = buf_4

# Skip the tie repair, because the library has no tiehi or tielo yet and the block's netlist
# holds no constants; floorplan.tcl would stop looking up the platform's tie cells (O5)
export SKIP_REPAIR_TIE_FANOUT = 1

# Leave the platform's tie names to Yosys's hilomap, which maps nothing here because
# the netlist holds no constants

# Own scripts for HvSite rows (O2, R1, R2)
override export PDN_TCL = $(COMMON_HOME)/pdn.tcl
override export TAPCELL_TCL = $(BLOCK_TAPCELL)
export MAKE_TRACKS = $(COMMON_HOME)/make_tracks.tcl

# Keep every source instance (O1)
export PRE_FLOORPLAN_TCL = $(COMMON_HOME)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SYNTH_INSBUF = 0

# Skip antenna repair, because the library has no antenna diode cell
export SKIP_ANTENNA_REPAIR = 1

# Floorplan and placement
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export OR_SEED = 1
