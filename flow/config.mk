# ORFS configuration of the enable sequencer on sky130hd
export DESIGN_NAME = aegen_ctrl
export DESIGN_NICKNAME = aegen_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(AEGEN_FLOW_SRC)/aegen_ctrl.sv
export SDC_FILE = $(AEGEN_FLOW_SRC)/constraint.sdc
export AEGEN_CTRL_SDC = $(SDC_FILE)

# timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Timing after the tree is repaired in post_cts.tcl, against the SDC read
# again with the tree built, so the stock repair in the CTS step is skipped.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AEGEN_FLOW_SRC)/post_cts.tcl
