# Calibration logic in the stock flow

NARIF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = narif_cal
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(NARIF_ROOT)/build/flow

export VERILOG_FILES = $(NARIF_ROOT)/rtl/narif_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NARIF_ROOT)/flow/constraint.sdc
export NARIF_SDC = $(SDC_FILE)

# Read every Liberty view from the kit, because the platform keeps an older release of it.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# repair the slow and fast corners together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan and lay the tracks
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(NARIF_ROOT)/flow/tracks.tcl

# Keep leaf clusters at 8 sinks, because the Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing in POST_CTS_TCL instead, after the constraints are read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NARIF_ROOT)/flow/post_cts.tcl

# route with a layer reserve
export FASTROUTE_TCL = $(NARIF_ROOT)/flow/fastroute.tcl

# Fill without decap cells to keep the routed design clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# share the machine
export NUM_CORES = 2
