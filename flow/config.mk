# Raikol sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd).
# Run by flow/run.sh; every product of the flow goes to its run folder (WORK_HOME).

export DESIGN_NAME = raikol_sequencer
export PLATFORM    = sky130hd

RAIKOL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(RAIKOL_FLOW)/../rtl/raikol_sequencer.sv
export SDC_FILE      = $(RAIKOL_FLOW)/raikol_sequencer.sdc
# The flow unsets SDC_FILE before its post-CTS hook: the hook reads the SDC under this name.
export RAIKOL_SDC    = $(RAIKOL_FLOW)/raikol_sequencer.sdc

# The SystemVerilog front end (yosys-slang): the default Verilog reader stops at the
# sequencer's typed function (syntax error, unexpected TOK_ID).
export SYNTH_HDL_FRONTEND = slang

# ABC takes the period in ps; the flow would read the SDC's 50 (ns) as 50 ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# The stock flow repairs the corners it is given: slow and fast, from the kit's Liberty.
# slow: ss, 100 C, 1.60 V (below vddd's 1.62 V low end, above the channel's 85 C);
# fast: ff, -40 C, 1.95 V (the kit's ff view nearest vddd's 1.98 V high end, below -20 C).
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps beyond zero, so the routed and extracted layout keeps a positive slack.
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree runs in the hook, with the SDC read again once the tree
# is built (input and output budgets then count from the registers' clock arrival).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAIKOL_FLOW)/post_cts.tcl

# Worst setup and hold slack of each corner into the final metrics, for flow/report.py.
export POST_FINAL_REPORT_TCL = $(RAIKOL_FLOW)/final_corners.tcl

# 173 cells when routed: a small core at low utilisation, for an easy route.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# Fixed seed for the detailed router.
export OR_SEED = 1
