# fendram_trim on sky130hd

FENDRAM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FENDRAM_ROOT := $(abspath $(FENDRAM_FLOW)/../..)

export DESIGN_NAME = fendram_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(FENDRAM_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FENDRAM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# Repair at both corners
# The stock flow repairs only the typical corner, so sign-off's slow and fast libraries are given here.
SKY130HD_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims past zero because sign-off times each corner alone and with extracted wires.
export HOLD_SLACK_MARGIN = 0.1
