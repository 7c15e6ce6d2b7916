HERE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = wh_control
export PLATFORM    = sky130hd

export VERILOG_FILES = $(HERE)/../rtl/wh_control.sv
export SDC_FILE      = $(HERE)/constraint.sdc
export WH_SDC        = $(SDC_FILE)

export SYNTH_ARGS = -flatten

# TIMING CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# Small buffers in few clusters drive the 22 CK sinks, to keep the tree's switched
# capacitance low at 27 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 100

# The SDC is sourced again once the tree is built, so that CLKOUT can be defined then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)/post_cts.tcl

export OR_SEED = 1
