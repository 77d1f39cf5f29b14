BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
SLICES := elv_inv_1 elv_einvn_1 elv_ebufn_1 elv_mux2_1 elv_muxi2_1

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = elvane_chain
export DESIGN_NICKNAME = chain
export SDC_FILE = $(BLOCK_DIR)/chain.sdc

# The structural netlist stands in for synthesis, so Yosys never reads the shared bus.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/chain.v

# SLICE VIEWS
export ADDITIONAL_LEFS += $(SLICES:%=$(PROJECT_DIR)/lef/%.lef)
export ADDITIONAL_GDS += $(SLICES:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS += $(PROJECT_DIR)/lib/elvane_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PROJECT_DIR)/lib/elvane_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(PROJECT_DIR)/lib/elvane_fast_1p32V_m40C.lib

# OUTPUTS
export WORK_HOME = $(PROJECT_DIR)/build/block
export NUM_CORES ?= 2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Floorplan removes the bus drivers as dead logic unless they are held; the hold is dropped
# right after, since power hookup skips held instances and would leave their rails open.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/hold_drivers.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/release_drivers.tcl
