RINGS_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(RINGS_DIR)))
SLICES := elv_inv_1 elv_einvn_1 elv_ebufn_1 elv_mux2_1 elv_muxi2_1

ifndef RING
$(error name the ring, as in make RING=elv_ring_inv)
endif

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = $(RING)
export DESIGN_NICKNAME = $(RING)
export SDC_FILE = $(RINGS_DIR)/ring.sdc
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/rings/$(RING).v

# SLICE VIEWS
export ADDITIONAL_LEFS += $(SLICES:%=$(PROJECT_DIR)/lef/%.lef)
export ADDITIONAL_GDS += $(SLICES:%=$(PROJECT_DIR)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS += $(PROJECT_DIR)/lib/elvane_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PROJECT_DIR)/lib/elvane_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(PROJECT_DIR)/lib/elvane_fast_1p32V_m40C.lib

# OUTPUTS
export WORK_HOME = $(PROJECT_DIR)/build/rings/flow
export NUM_CORES ?= 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 5
export PDN_TCL = $(RINGS_DIR)/pdn.tcl

# The kit's decap cells hold transistors that the ring's schematic lacks.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RING AS WRITTEN
# Every instance and signal net is held from before the floorplan, so that no repair, buffering
# or tie splitting changes the ring. Power hookup skips held instances, so they are released
# around it.
export PRE_FLOORPLAN_TCL = $(RINGS_DIR)/hold.tcl
export PRE_PDN_TCL = $(RINGS_DIR)/release.tcl
export POST_PDN_TCL = $(RINGS_DIR)/hold.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# With every instance held, the repair steps have nothing to change.
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPORT_METRICS = 1
