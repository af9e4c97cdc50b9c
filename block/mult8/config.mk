# ORFS configuration of the block mult8 built with the library's cells; run by `make block`
export TRESLICE_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
include $(TRESLICE_ROOT)/block/mult8/die.mk

export DESIGN_NAME = mult8
export DESIGN_NICKNAME = mult8
export PLATFORM = ihp-sg13g2

# the planner's netlist skips synthesis, which would purge the spare group and the buffers
BLOCK_NETLIST ?= $(TRESLICE_ROOT)/build/block/mult8.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)

# the kit's technology LEF already defines CoreSite, so the library's site LEF stays out
TRESLICE_CELLS = xor2_1 ha_1 fa_1 c43_1 c53_1 tap fill_1
export ADDITIONAL_LEFS = $(foreach cell,$(TRESLICE_CELLS),$(TRESLICE_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(TRESLICE_CELLS),$(TRESLICE_ROOT)/build/gds/$(cell).gds)

# the platform builds its Liberty list from these two; ADDITIONAL_LIBS reaches synthesis only
export ADDITIONAL_TYP_LIBS = $(TRESLICE_ROOT)/build/lib/treslice_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(TRESLICE_ROOT)/build/lib/treslice_slow_1p08V_125C.lib

export PRE_FLOORPLAN_TCL = $(TRESLICE_ROOT)/block/mult8/keep.tcl
export MAKE_TRACKS = $(TRESLICE_ROOT)/block/mult8/tracks.tcl
export TAPCELL_TCL = $(TRESLICE_ROOT)/block/mult8/tap.tcl
export PRE_GLOBAL_PLACE_TCL = $(TRESLICE_ROOT)/block/mult8/under_stripe.tcl
export FILL_CELLS = fill_1

export PLACE_DENSITY = 0.60
