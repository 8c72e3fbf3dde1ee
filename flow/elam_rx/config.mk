export DESIGN_NAME = elam_rx
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export CORE_UTILIZATION = 45
# At the platform's 0.65 the incremental global route after timing repair ended in
# congestion, on the logic of commit 0c4d66a, at a layer adjustment of 0.3 and of 0.2.
export PLACE_DENSITY = 0.55

# inputs that carry PRBS for the power figure
export DATA_PORTS = rx_msb_a[*] rx_lsb_a[*] rx_msb_b[*] rx_lsb_b[*]
