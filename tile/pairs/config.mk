# ============================================================================
# config.mk : ORFS setup for the abutted pairs block
# ============================================================================

PAIRS_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPOSITORY := $(abspath $(PAIRS_DIR)/../..)

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------

export DESIGN_NAME         = pairs
export PLATFORM            = ihp-sg13g2
export WORK_HOME           = $(REPOSITORY)/build/pairs

export SYNTH_NETLIST_FILES = $(PAIRS_DIR)/pairs.v
export SDC_FILE            = $(PAIRS_DIR)/pairs.sdc

# ----------------------------------------------------------------------------
# library views
# ----------------------------------------------------------------------------

# run.sh passes its own cell list and points PAIRS_LEF_DIR elsewhere to route
# against a committed LEF.
PAIRS_CELLS               ?= CFGLATCH_X1 CFGDFF_X1 MUX4C_X1 TBUFC_X2
PAIRS_LEF_DIR             ?= $(REPOSITORY)/lef

export ADDITIONAL_LEFS     = $(foreach cell,$(PAIRS_CELLS),$(PAIRS_LEF_DIR)/$(cell).lef)
export ADDITIONAL_LIBS     = $(REPOSITORY)/lib/crosspoint_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(foreach cell,$(PAIRS_CELLS),$(REPOSITORY)/build/gds/$(cell).gds)

# The ihp-sg13g2 platform builds LIB_FILES from the corner lists only, so the
# typical Liberty is passed on as a typical-corner library as well.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# The core starts at x = 20.16 um, on both the 0.48 um site and the 0.42 um
# Metal2 pitch, and at y = 22.68 um, where the floorplan would snap it anyway.
# It holds 262 sites by 47 rows, with 20.16 um left for the power ring. The
# core ends before a fourth TopMetal1 stripe would fit (x = 146.06 um), so
# the block grows in rows only. TBUFC_X2 added six rows, because its R0
# groups needed three more R0 rows than the free stretches of rows 0-40 gave.
export DIE_AREA            = 0 0 166.08 220.50
export CORE_AREA           = 20.16 22.68 145.92 200.34

export POST_FLOORPLAN_TCL  = $(PAIRS_DIR)/place_pairs.tcl

# ----------------------------------------------------------------------------
# route and fill
# ----------------------------------------------------------------------------

# The kit's decap cells break rule M1.b, so only the plain fillers are used.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
