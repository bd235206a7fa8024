# ldo_ctrl on sky130hd through the stock flow
export DESIGN_NAME = ldo_ctrl
export PLATFORM    = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The generic ABC pass inside synth is left out, and only the mapping to the kit's cells runs
export SYNTH_ARGS = -noabc

# Timing repair at both ends of the kit's libraries
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# The kit's ss model of the 0.42 um by 0.5 um pfet_01v8_hvt in dlygate4sd3_1 fails ngspice's
# parameter check, and the routed netlist must run at slow_cold, so hold repair does without it
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
export SETUP_SLACK_MARGIN = 0

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
