# ORFS configuration of the wake-up sequencer; flow/seq_flow.tcl runs it with the paths below absolute
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kv_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/kv_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/kv_seq.sdc
# slang defines SYNTHESIS, which keeps the kit's clock gate that the RTL instantiates
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# Both lie beyond the macro's operating range: ss at 100 C and 1.60 V (against 85 C and 1.71 V), ff at
# -40 C and 1.95 V (against 1.89 V). The flow repairs at both, as seq_flow.tcl judges them.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# About 90 cells fill a quarter of the core; a smaller die would miss the 27 um met4 and met5 straps.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# REPAIR
# Hold is repaired on estimated parasitics and judged on the routed ones: keep 0.1 ns in hand.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
