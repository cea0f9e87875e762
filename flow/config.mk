# Selector through the stock OpenROAD flow on sky130hd

SELECTOR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SELECTOR_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = selector
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SELECTOR_FLOW)/../rtl/selector.sv
export SDC_FILE      = $(SELECTOR_FLOW)/selector.sdc

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# corners
# At 1.60 V the cold ss library is slower than the 100 C one (temperature inversion), so it is
# the slow corner. The fast corner is the cold ff library at 1.95 V, the nearest to VDDD's 1.98 V.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SELECTOR_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SELECTOR_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
