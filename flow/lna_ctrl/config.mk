export DESIGN_NAME = lna_ctrl
export PLATFORM = sky130hd

# the flow runs from its own folder, so sources are found from this file
export LNA_CTRL_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(LNA_CTRL_DIR)/../../rtl/lna_ctrl.sv
export SDC_FILE = $(LNA_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# fixed floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

# timing corners
LNA_CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LNA_CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LNA_CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
