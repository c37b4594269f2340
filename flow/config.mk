ALFIN_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ALFIN_ROOT := $(patsubst %/,%,$(dir $(ALFIN_FLOW)))
ALFIN_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alfin_logic
export DESIGN_NICKNAME = alfin_logic
export PLATFORM = sky130hd

# SystemVerilog: the flow's slang front end (read_slang is built into yosys)
export VERILOG_FILES = $(ALFIN_ROOT)/rtl/alfin_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ALFIN_FLOW)/alfin_logic.sdc

# the stock flow repairs one corner unless it is given both ends: slow and fast as
# signoff's sky130hd corners, with the 5% derate in the SDC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ALFIN_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ALFIN_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 190 cells and 49 registers
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
export OR_SEED = 1

# the worst setup and hold slack of each corner, as metrics of the final report
export POST_FINAL_REPORT_TCL = $(ALFIN_FLOW)/corners.tcl
