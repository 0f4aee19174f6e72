PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nor8t_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/nor8t_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/nor8t_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME = $(PROJECT_ROOT)/build/flow

# die and core
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# repair at both corners
# ff_n40C_1v95 is used because it is faster than ff_100C_1v95 (about 6% on clock-to-Q), so it binds hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 7
