FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export PLATFORM = sky130hd
export DESIGN_NAME = wurx_seq
export DESIGN_NICKNAME = wurx_seq
export VERILOG_FILES = $(ROOT_DIR)/rtl/wurx_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The post-tree script reads the SDC again, and the flow unsets SDC_FILE before it runs.
export WURX_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Left to itself, buffer_ports picks the delay cell clkdlybuf4s50_1, which takes 4 ns at the slow library.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# Small clock buffers, because the tree toggles at every tick and its power counts in the chain's budget.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# TIMING REPAIR
# Port delays count from the mean clock arrival, which exists only once the tree is built, so
# timing is repaired after the tree from the SDC read again.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
