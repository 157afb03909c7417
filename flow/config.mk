# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the controller on sky130hd
# ----------------------------------------------------------------------------

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
sc_lib   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = damsac_ctrl
export DESIGN_NICKNAME    = damsac_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(flow_dir)/../rtl/damsac_ctrl.sv
export SDC_FILE           = $(flow_dir)/damsac_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.15

# Sign-off extraction, read by sta.tcl
export SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
