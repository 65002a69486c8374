# ==========================================================================
# config.mk - OpenROAD flow set-up of plasd2_cal on ihp-sg13g2
# ==========================================================================
PLASD2_CAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PLASD2_ROOT     := $(abspath $(PLASD2_CAL_FLOW)/../..)
KIT_LIB         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME     = plasd2_cal
export DESIGN_NICKNAME = plasd2_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PLASD2_ROOT)/rtl/plasd2_cal.sv
export SDC_FILE      = $(PLASD2_CAL_FLOW)/constraint.sdc

# A 3.9 us period leaves ABC nothing to gain from its speed script
export ABC_AREA = 1

# --------------------------------------------------------------------------
# Liberty corners of the kit
# --------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# The power ring needs a core of at least 100 um placed 20 um inside the die.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 20 20 160 160
export PLACE_DENSITY = 0.65

# Decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
export MAKE_TRACKS   = $(PLASD2_CAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PLASD2_CAL_FLOW)/fastroute.tcl

# --------------------------------------------------------------------------
# Clock tree and repair
# --------------------------------------------------------------------------
# Liberty limits every output to a fanout of 8, the clock buffers included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.15
