export DESIGN_NAME = ariel_ctrl
export DESIGN_NICKNAME = ariel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARIEL_ROOT)/rtl/ariel_ctrl.sv
export SDC_FILE = $(ARIEL_ROOT)/flow/ariel_ctrl.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# the flow repairs at both corners that are timed afterwards
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export OR_SEED = 17
