FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = haste_cdr
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/haste_cdr.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/haste_cdr.sdc

# the ss library at 1.60 V is slower cold: OpenSTA puts the synthesised netlist's
# longest register path at 17.2 ns with ss_n40C_1v60 and 15.3 ns with ss_100C_1v60
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis for area. SYNTH_ARGS keeps abc: register paths have over 200 ns of slack,
# and -noabc gave 23% more cell area
export ABC_AREA = 1

# floorplan; at 82% the router did not converge
export CORE_UTILIZATION = 75
export PLACE_DENSITY = 0.82

# the clock tree sized for its load: some 60 registers at 4 MHz need no strong buffer. The
# platform's default list gave nine clkbuf_16, 11.83 uW of the block's 31.64 uW in the fast range
# (cdr_flow's power from the gate-level frame's activity, typical); clkbuf_2 and clkbuf_4 gave
# ten clkbuf_4 and 6.67 uW; clkbuf_1 and clkbuf_2 give nine clkbuf_2 and one clkbuf_1, 5.90 uW,
# with both slacks above 0 under the 5% derate
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# timing repair after the tree, once the output budgets know its latency
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CDR_FLOW_DIR = $(FLOW_DIR)
export CDR_SDC = $(SDC_FILE)

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

export USE_FILL = 1
export OR_SEED = 1
