# mqc_logic on the ASAP7 platform

MQC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MQC_ROOT := $(abspath $(MQC_FLOW)/..)

export PLATFORM    = asap7
export DESIGN_NAME = mqc_logic

export VERILOG_FILES      = $(sort $(wildcard $(MQC_ROOT)/rtl/mqc_*.sv))
export SDC_FILE           = $(MQC_FLOW)/mqc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.65

# hold repair margin (ps)
export HOLD_SLACK_MARGIN = 10
