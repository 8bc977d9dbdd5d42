TRIM_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = caurb_trim
export DESIGN_NICKNAME = trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TRIM_HOME)/../../rtl/caurb_trim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_HOME)/constraint.sdc

# LIBERTY
# The kit's own views, which the figures are judged against, in place of the platform's copies.
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# FLOORPLAN
export DIE_AREA = 0 0 51.84 49.14
export CORE_AREA = 4.32 3.78 47.52 45.36
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(TRIM_HOME)/make_tracks.tcl
export PDN_TCL = $(TRIM_HOME)/pdn.tcl
export IO_CONSTRAINTS = $(TRIM_HOME)/pins.tcl

# CLOCK TREE AND REPAIR
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(TRIM_HOME)/fastroute.tcl

# No decaps in the fill. signoff help closing finds them clean only when placed ahead of
# detailed routing, and the stock flow fills after it.
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
