# Sequencer on sky130hd

LUBIQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LUBIQ_ROOT := $(abspath $(LUBIQ_FLOW)/../..)
LUBIQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lubiq_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(LUBIQ_ROOT)/rtl/lubiq_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LUBIQ_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the
# constraints under this name.
export LUBIQ_SEQ_SDC = $(LUBIQ_FLOW)/constraint.sdc

# ABC takes the period in ps, and would read 100 from an SDC in ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LUBIQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LUBIQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LUBIQ_FLOW)/post_cts.tcl

# Tie cell spacing
export PRE_DETAIL_PLACE_TCL = $(LUBIQ_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(LUBIQ_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LUBIQ_FLOW)/tie_padding.tcl
