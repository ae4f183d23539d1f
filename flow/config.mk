FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = mixlock_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,mixlock_ctrl.sv regs.sv sequencer.sv \
	freq_counter.sv clock_gate.sv accumulator.sv dac_lines.sv gain_trim.sv divider.sv lock_detect.sv)
export SDC_FILE = $(FLOW_DIR)/mixlock_ctrl.sdc
# the flow unsets SDC_FILE before the clock tree hook runs
export MIXLOCK_SDC = $(SDC_FILE)

# synthesis, with clock_gate mapped to the kit's integrated clock gate
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SYNTH_ARGS = -noabc

# three free sites either side of every cell halve the router's pin access and
# shorten its passes, at a lower density than the logic needs; with the DAC's
# 140 lines, 35 % left detailed placement after the clock tree without sites
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 3

# One buffer cell on every port, so that the DAC's lines leave through equal
# drivers. The default is a slow delay cell that timing repair then upsizes
# on some lines only, which spreads their arrival times.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# the coarse lines' pins in one group, their cells in one cluster beside them
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/cluster.tcl

# both Liberty corners repaired
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the ripple clocks exist only after the tree, so timing is repaired in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# detailed routing
export OR_SEED = 1
