export DESIGN_NAME = alltap_enc
export PLATFORM = sky130hd

ENC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(ENC_FLOW_DIR)/../rtl/alltap_enc.sv)
export SDC_FILE = $(ENC_FLOW_DIR)/alltap_enc.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical one
ENC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ENC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ENC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export NUM_CORES = 2
