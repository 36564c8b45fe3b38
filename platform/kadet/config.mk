# ======================================================================
# config.mk   OpenROAD-flow-scripts platform for the KADET library
# ======================================================================

export PROCESS = 130

# The flow reads the committed LEF and Liberty views of every drawn cell
# and the GDS that Magic writes from its layout into build/gds.
KADET_ROOT     := $(abspath $(PLATFORM_DIR)/../..)
KADET_KIT      := $(PDK_ROOT)/ihp-sg13g2
KADET_CELLS    := $(basename $(notdir $(wildcard $(KADET_ROOT)/mag/*.mag)))
KADET_ORFS_IHP := $(FLOW_HOME)/platforms/ihp-sg13g2

# ----------------------------------------------------------------------
# Technology and library views
# ----------------------------------------------------------------------

export TECH_LEF         = $(KADET_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF           = $(KADET_ROOT)/lef/kadet_site.lef
export ADDITIONAL_LEFS += $(foreach cell,$(KADET_CELLS),$(KADET_ROOT)/lef/$(cell).lef)

export TYP_LIB_FILES  ?= $(KADET_ROOT)/lib/kadet_typ_1p20V_25C.lib
export SLOW_LIB_FILES ?= $(KADET_ROOT)/lib/kadet_slow_1p08V_125C.lib
export LIB_FILES      ?= $(TYP_LIB_FILES)
export GDS_FILES      ?= $(foreach cell,$(KADET_CELLS),$(KADET_ROOT)/build/gds/$(cell).gds)

export FILL_CELLS      ?= fill_1 fill_2
export DONT_USE_CELLS  += fill_1 fill_2 antenna_3

# ----------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = tiehilo HI
export TIELO_CELL_AND_PORT    = tiehilo LO
export MIN_BUF_CELL_AND_PORTS = buf_x4 A X
export ABC_DRIVER_CELL        = buf_x4
export ABC_LOAD_IN_FF         = 10.0

# ----------------------------------------------------------------------
# Floorplan and power grid
# ----------------------------------------------------------------------

export PLACE_SITE    = kadet_core
export IO_PLACER_V  ?= Metal2
export IO_PLACER_H  ?= Metal3
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN  ?= 5.04

# Every cell carries its own tap rings, so the rows get no tap cells.
export TAPCELL_TCL ?=

# ----------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------

export PLACE_DENSITY     ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL     ?= $(PLATFORM_DIR)/fastroute.tcl

# The metal stack is the kit's, so its extraction rules serve as they are.
export RCX_RULES = $(KADET_ORFS_IHP)/rcx_patterns.rules

# ----------------------------------------------------------------------
# GDS merge
# ----------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(KADET_ORFS_IHP)/sg13g2.lyt
export GDS_LAYER_MAP     = $(KADET_ORFS_IHP)/sg13g2.map

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
