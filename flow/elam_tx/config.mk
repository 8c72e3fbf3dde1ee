export DESIGN_NAME = elam_tx
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export CORE_UTILIZATION = 45

# inputs that carry data for the power figure
export DATA_PORTS = data_in[*]
