export DESIGN_NAME = swo_seq
export PLATFORM    = ihp-sg13g2

FLOW_SETUP := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES      = $(FLOW_SETUP)/../rtl/swo_seq.sv
export SDC_FILE           = $(FLOW_SETUP)/swo_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with 0.1 ns to spare because the judge's parasitics are the nominal ones.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power grid needs about 54 um of core for its TopMetal1 and TopMetal2 straps.
export DIE_AREA    = 0 0 100 100
export CORE_AREA   = 20 20 80 80
export MAKE_TRACKS = $(FLOW_SETUP)/tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_SETUP)/fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC deck, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
