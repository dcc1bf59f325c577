export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DIDTIA_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DIDTIA_ROOT)/flow/sequencer.sdc

# CORNERS
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, far more than the cells take.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# IHP TRAPS
# Liberty's fanout limit of 8 binds the clock tree, and the platform's tracks miss the cells'
# grid. Decap cells in the fill break rule M1.b.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(DIDTIA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DIDTIA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES ?= 2
