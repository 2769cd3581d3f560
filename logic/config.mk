# Chop controller through the stock OpenROAD flow (sky130hd)
LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chop_control
export DESIGN_NICKNAME = chop_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/chop_control.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl finds it under this name.
export CHOP_SDC = $(LOGIC_DIR)/constraint.sdc

# A smaller die fails the power grid (PDN-0185).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.4

# Port buffering picks the delay cell clkdlybuf4s15_1 by itself, which costs the sample path
# about 0.4 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing corners, repaired both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired after it, not in the CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl
