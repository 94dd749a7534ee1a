export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NOODICE_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(NOODICE_ROOT)/synth/flow/constraint.sdc
export PLATFORM_TCL = $(NOODICE_ROOT)/synth/flow/sta_setup.tcl
export POST_FINAL_REPORT_TCL = $(NOODICE_ROOT)/synth/flow/clear_paths.tcl
export SYNTH_HDL_FRONTEND = slang

# Die fixed by hand, because 52 cells at a utilisation target leave no room for the power grid
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# TIMING CORNERS
# At 1.6 V these cells are slower cold than hot, so the slow corner is ss_n40C_1v60
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
