export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_HOME)/rtl/,pll_pkg.sv pll_sync.sv pll_reset_sync.sv pll_xfer.sv \
	pll_fb.sv pll_seq.sv pll_lock.sv pll_dcc.sv pll_firing.sv pll_regs.sv pll_ctrl.sv)
export SDC_FILE      = $(PROJECT_HOME)/flow/pll_ctrl.sdc
export POST_FINAL_REPORT_TCL = $(PROJECT_HOME)/flow/corners.tcl

# Yosys's own reader does not take the package import
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# The supply is 1.8 V +- 5 % from -40 to 125 C. No library is characterised
# at 125 C or at 1.71 V, so the corners lie beyond the range. At 1.60 V the
# cold library is the slower one: the path to bypass arrives 0.24 ns later
# there than at 100 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A density of 0.55 took a third more routing time for the same result.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.40

# Every output drives one gate of the analog top or the bus, and a port
# buffer costs 0.2 ns on the booster mode pins at the slow corner.
export DONT_BUFFER_PORTS = 1

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
