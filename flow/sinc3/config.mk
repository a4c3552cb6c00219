export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sinc3/constraint.sdc
export PDN_TCL = $(PROJECT_ROOT)/flow/sinc3/pdn.tcl
export PWR_NETS_VOLTAGES = vddd 1.8
export GND_NETS_VOLTAGES = vssd 0.0
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the slower and faster ends of the decimator's supply and temperature
export DEC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DEC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DEC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
