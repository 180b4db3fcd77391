# Sequencer on sky130hd

export DESIGN_NAME     = sublume_seq
export DESIGN_NICKNAME = sublume_seq
export PLATFORM        = sky130hd

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(SEQ_FLOW_DIR)/../rtl/sublume_seq.sv)
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc

# Repair at both sign-off corners
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the die small and square
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# Buffer the ports with a plain buffer rather than a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Pad the tie cell before every legalisation
SEQ_PADDING = $(SEQ_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_PLACE_TCL             = $(SEQ_PADDING)
export PRE_DETAIL_PLACE_TCL             = $(SEQ_PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_PADDING)
export PRE_CTS_TCL                      = $(SEQ_PADDING)
export PRE_GLOBAL_ROUTE_TCL             = $(SEQ_PADDING)
