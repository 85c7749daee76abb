# Proving block on ihp-sg13g2
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
THADL_CELLS := $(shell cd $(PROJECT_DIR) && python3 -m thadl.circuits)

export DESIGN_NAME = thadl_proving_block
export PLATFORM = ihp-sg13g2

# The netlist is structural, so synthesis is skipped and no thadl cell can be remapped.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/block/thadl_proving_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# library views, the site LEF first because the double-height cells' LEFs name its site
export ADDITIONAL_LEFS = $(PROJECT_DIR)/build/views/lef/thadl_sites.lef \
	$(foreach cell,$(THADL_CELLS),$(PROJECT_DIR)/build/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(THADL_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/cells/lib/thadl_typ_1p20V_25C.lib

# Keep the resizer, the port buffers and the hold repair off every thadl cell.
export DONT_USE_CELLS += $(THADL_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_cells.tcl

# floorplan, placement, routing
# The double-height rows are laid over the CoreSite rows, each starting on a VSS rail.
export ADDITIONAL_SITES = thadl_DoubleSite
export CORE_UTILIZATION = 40
export OR_SEED = 1
