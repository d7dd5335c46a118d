# OpenROAD-flow-scripts configuration of the reference row block on ihp-sg13g2.

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = refrow
export DESIGN_NICKNAME = refrow
export PLATFORM = ihp-sg13g2

# The netlist is structural, so it goes to the flow as it is, without synthesis.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/refrow.v
export VERILOG_FILES = $(BLOCK_DIR)/refrow.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Our cell's views: LEF and Liberty as committed, GDS as built
export ADDITIONAL_LEFS = $(PROJECT)/lef/chb_lsup_dcvs_1.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/chb_ref_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/chb_ref_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(PROJECT)/build/gds/chb_lsup_dcvs_1.gds

# Die and core on the track grid, the core one row in from the die edges vertically.
export DIE_AREA = 0 0 57.60 22.68
export CORE_AREA = 4.80 3.78 52.80 18.90

export MAKE_TRACKS = $(BLOCK_DIR)/../tracks.tcl
export PDN_TCL = $(BLOCK_DIR)/../pdn.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/../shifter_column.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/../post_pdn.tcl
export POST_DETAIL_PLACE_TCL = $(BLOCK_DIR)/../post_place.tcl
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl

# Fill cells alone, since the kit's decap cells break M1.b in the kit's deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the netlist as written: no buffers, resizing or tie repair.
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 0
export PLACE_DENSITY = 0.60
export OR_SEED = 1
