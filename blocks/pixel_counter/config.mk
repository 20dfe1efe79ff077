export DESIGN_NAME = pixel_counter
export DESIGN_NICKNAME = pixel_counter
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

# The netlist is structural, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)pixel_counter.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# OUR CELLS
# The block reads the views just built, so that the routed check sees the
# cells as they are drawn now.
RULIX_CELLS := ru_culg_nand3_1 ru_culg_xor3_1 ru_culg_lat_1 ru_cnt_bit_1
export ADDITIONAL_LEFS = $(foreach cell,$(RULIX_CELLS),$(PROJECT_DIR)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(RULIX_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/build/lib/rulix_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/build/lib/rulix_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/rulix_ss_1p08V_125C.lib

# The resizer may add kit buffers but never one of our cells
export DONT_USE_CELLS = ru_*

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

export PDN_TCL = $(BLOCK_DIR)pdn.tcl

# The stand-in buffers, the phase drivers among them, must survive. The flow
# removes buffers after synthesis and before timing-driven placement, so both
# are turned off. Marking the cells do-not-touch instead stops global
# connection and clock tree synthesis on them.
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0

# REPRODUCIBILITY
export NUM_CORES = 4
export OR_SEED = 1

# CLOCK TREE
# Trees are built on the two phases only, after their drivers. OpenROAD
# 26Q2 stopped with signal 11 after building them unless the insertion delay
# is left out of the sinks' latencies, so -no_insertion_delay is given.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {PHI1 PHI2} -no_insertion_delay
