export DESMO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = desmo_host
export PLATFORM = asap7

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(DESMO_ROOT)/rtl/*.sv))
# The flow's SDC adds the 5% derate to the project's own constraints, which it reads
# from DESMO_SDC because SDC_FILE is no longer set in the later stages.
export DESMO_SDC = $(DESMO_ROOT)/flow/desmo_host.sdc
export SDC_FILE = $(DESMO_ROOT)/flow/desmo_host_flow.sdc

# CORNERS
# Synthesis maps at the slow corner; repair sees both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
