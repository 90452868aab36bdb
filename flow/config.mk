FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cuastim_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cuastim_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# at 30 % the pins of the sequencer with standby crowd the die's edges, and the
# detailed router kept four to eight met3 spacing violations it could not clear
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# the stock flow repairs one corner unless given both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.25
export OR_SEED   = 1
export NUM_CORES = 2
