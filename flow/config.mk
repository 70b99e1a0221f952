export PLATFORM = sky130hd
export DESIGN_NAME = flip_sequencer
export DESIGN_NICKNAME = flip_sequencer

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/flip_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/flip_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the corners that sign-off times
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_cells.tcl
