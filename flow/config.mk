# culvref_trim on sky130hd, run by scripts/flow.py
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = culvref_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/culvref_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# VCCD runs from 1.6 to 1.95 V over -40 to 125 C, and the kit's views stop at 100 C. At 1.6 V
# the -40 C ss view is slower on this design than the 100 C one (0.14 ns less setup slack), and
# at 1.95 V the -40 C ff view leaves the least hold slack, so both corners are cold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 40.02 40.8
export CORE_AREA = 5.52 5.44 34.5 35.36
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PLACE_DENSITY = 0.5

# The resizer picked the delay cell clkdlybuf4s15_1 for every port buffer, which put 1.2 ns
# of the 2 ns slow path in the ports.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
