# ==========================================================================
# config.mk - OpenROAD flow set-up of plasd2_logic on ihp-sg13g2
# ==========================================================================
PLASD2_LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PLASD2_ROOT       := $(abspath $(PLASD2_LOGIC_FLOW)/../..)
KIT_LIB           := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME     = plasd2_logic
export DESIGN_NICKNAME = plasd2_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(PLASD2_ROOT)/rtl/plasd2_logic.sv \
                              $(PLASD2_ROOT)/rtl/plasd2_cal.sv \
                              $(PLASD2_ROOT)/rtl/plasd2_dec.sv
export VERILOG_INCLUDE_DIRS = $(PLASD2_ROOT)/rtl
export SDC_FILE             = $(PLASD2_LOGIC_FLOW)/constraint.sdc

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
# The synthesised cells (about 176,000 um2) fill 0.53 of the core. A
# placement density just above that spreads them evenly: at 0.65 they
# clumped, and detailed routing took a third more CPU time clearing the
# shorts on Metal2. The power ring sits in the 20 um between core and die
# edge.
export DIE_AREA      = 0 0 620 620
export CORE_AREA     = 20 20 600 600
export PLACE_DENSITY = 0.56

# Decap cells break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
export MAKE_TRACKS   = $(PLASD2_LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PLASD2_LOGIC_FLOW)/fastroute.tcl

# --------------------------------------------------------------------------
# Clock tree and repair
# --------------------------------------------------------------------------
# Liberty limits every output to a fanout of 8, the clock buffers included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Hold is repaired to 0.05 ns beyond the 0.1 ns clock uncertainty. With
# 0.15 ns the repair put 1,151 delay cells on the sample buffer's entries,
# whose hold paths run from a flip-flop back to itself and see no skew.
export HOLD_SLACK_MARGIN = 0.05

# Left to itself the tree builder takes sg13g2_buf_16 throughout, which at
# 256 kHz adds about 13,000 um2 and saves no slack.
export CTS_BUF_LIST      = sg13g2_buf_4
