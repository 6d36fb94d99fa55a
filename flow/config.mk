export DESIGN_NAME = kn_ctrl
export DESIGN_NICKNAME = kn_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KN_ROOT)/rtl/kn_ctrl.sv
export SDC_FILE = $(KN_ROOT)/flow/kn_ctrl.sdc

# the kit's slow and fast Liberty: 1.60 and 1.95 V, outside 1.71 to 1.89 V
KN_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KN_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 50 cells: a small fixed die
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
