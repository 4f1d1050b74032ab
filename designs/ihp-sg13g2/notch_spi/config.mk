export DESIGN_NAME = notch_spi
export PLATFORM = ihp-sg13g2

# paths count from this folder, so that every clone finds its own files
NOTCH_SPI_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export NOTCH_SPI_SDC := $(NOTCH_SPI_DIR)/constraint.sdc

export VERILOG_FILES = $(abspath $(NOTCH_SPI_DIR)/../../src/notch_spi/notch_spi.sv)
export SDC_FILE = $(NOTCH_SPI_SDC)
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(NOTCH_SPI_DIR)/make_tracks.tcl

# clock tree
# the tree's leaves obey the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs in post_cts.tcl, once the sdc is read again with the tree's latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NOTCH_SPI_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(NOTCH_SPI_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(NOTCH_SPI_DIR)/fill_before_route.tcl
