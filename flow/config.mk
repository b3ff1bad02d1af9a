# Serlume logic in the stock OpenROAD flow
export DESIGN_NAME     = serlume_logic_core
export DESIGN_NICKNAME = serlume_logic
export PLATFORM        = ihp-sg13g2

export SERLUME_ROOT   := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES   = $(SERLUME_ROOT)/rtl/counter.sv \
                         $(SERLUME_ROOT)/rtl/sequencer.sv \
                         $(SERLUME_ROOT)/rtl/serlume_logic_core.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(SERLUME_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after CTS: the post-CTS script reads it under this name
export SERLUME_SDC     = $(SERLUME_ROOT)/flow/constraint.sdc

# Timing at the slow and fast corners together (repair sees both)
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# About 200 cells: a small core, low utilisation so that routing is easy
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins; post-CTS repair after the SDC is read again with the built tree
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(SERLUME_ROOT)/flow/post_cts.tcl

# Fill without decap cells (placed before detailed routing)
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES       = 2
