# Control logic on the asap7 platform
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = puttick_logic
export DESIGN_NICKNAME = puttick_logic

# Package first, because slang reads every file in one pass
export VERILOG_FILES = $(RTL_DIR)/puttick_pkg.sv \
  $(filter-out $(RTL_DIR)/puttick_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(abspath $(FLOW_DIR)/constraint.sdc)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Synthesise at the slow corner, repair and report at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10

export OR_SEED = 1
