# VIELO logic on sky130hd
export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

# design
export DESIGN_NAME = vielo_ctrl
export DESIGN_NICKNAME = vielo_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# cells to avoid
# The platform's layouts of these cells break licon.8a in Magic's full rules (the kit's own
# layouts of them pass).
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
  sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# timing corners
# The cold slow view is the slower one for most sky130hd gates (temperature inversion at 1.6 V).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# clock tree
# The stock choice, clkbuf_16 at every level, spent half of the logic's power in the tree.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
