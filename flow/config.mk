# ==============================================================================
# config.mk   ORFS design configuration of the calibration sequencer
# ==============================================================================

FLOW_OWN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR     := $(patsubst %/,%,$(dir $(FLOW_OWN_DIR)))

export DESIGN_NAME     = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM        = sky130hd

# Yosys abc hangs with a long TMPDIR.
export TMPDIR = /tmp

# ---------------------------------------------------------------- sources
# The RTL is SystemVerilog: the Yosys here has read_slang built in.
export VERILOG_FILES      = $(REPO_DIR)/rtl/calibration.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_OWN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before CTS: the post-CTS script reads this one.
export CALIBRATION_SDC = $(FLOW_OWN_DIR)/constraint.sdc

# abc's target in ps; the flow would otherwise read the SDC's 20 (ns) as 20 ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---------------------------------------------------------------- corners
# Repair at the slow and the fast corner, the two that sign-off times.
SKY130HD_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- timing repair
# Port budgets follow the built tree: CTS skips its own repair, and the
# post-CTS script sources the SDC again with the tree built, then repairs.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl
