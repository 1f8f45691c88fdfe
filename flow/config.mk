# trim_reg through the stock OpenROAD-flow-scripts on sky130hd.
# Run by flow/run_flow.tcl:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build/flow>
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the post-CTS step: the same file under a name of our own
export TRIM_REG_SDC       = $(FLOW_DIR)/constraint.sdc
# the SDC's period is in ns; ABC wants ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Six flip-flops and their load muxes: a fixed 50 x 50 um die, with a
# 40 x 40 um core that holds one met4 and one met5 strap of the stock grid.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Timing at both standard-cell corners, not the typical one alone:
# ss 100 C 1.60 V (the macro's slow corner is 1.62 V, 0 to 100 C) and
# ff -40 C 1.95 V (its fast corner is 1.98 V, 0 C; the kit ships no
# 1.98 V view, so the fastest below it).
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with some margin; repair after the tree in our own step, with
# the constraints read again once the tree is built.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
