# run from build/block by make block
FOSTR_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)
FOSTR_CELLS := fostr__schmitt_inv_1 fostr__schmitt_buf_1

export DESIGN_NAME = frontend
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FOSTR_ROOT)/block/frontend.v
export SDC_FILE      = $(FOSTR_ROOT)/block/frontend.sdc

# committed LEF and typical Liberty of the Fostr cells, and the GDS that
# make layout has just drawn
export ADDITIONAL_LEFS = $(foreach cell,$(FOSTR_CELLS),$(FOSTR_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(FOSTR_ROOT)/lib/fostr__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(FOSTR_CELLS),$(FOSTR_ROOT)/build/gds/$(cell).gds)

# the block instantiates its Fostr cells by hand, and synthesis and repair
# never pick one (DR2)
export DONT_USE_CELLS += fostr__*

# set_dont_touch on every Fostr instance before the floorplan step, released
# for global_connect during the power grid step only
export PRE_FLOORPLAN_TCL = $(FOSTR_ROOT)/block/keep_fostr.tcl
export PRE_PDN_TCL       = $(FOSTR_ROOT)/block/release_fostr.tcl
export POST_PDN_TCL      = $(FOSTR_ROOT)/block/keep_fostr.tcl

# port buffers on the outputs only, so that each line and rst_n meets its
# Schmitt input first (DR2)
export BUFFER_PORTS_ARGS = -outputs

# taps at the same x in every row, at most 27.6 um apart (DR3)
export TAPCELL_TCL = $(FOSTR_ROOT)/block/tapcell.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export OR_SEED          = 1
