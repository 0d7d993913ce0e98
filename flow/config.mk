# hostim controller on sky130_fd_sc_hd

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = hostim_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_ROOT)/rtl/hostim_ctrl.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/hostim_ctrl.sdc

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at the slow and the fast corner
# The core runs at 1.62 to 1.98 V and 0 to 85 C. The slow library encloses that range, and the
# fast one is the kit's fastest, 30 mV short of the highest supply.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Reuse the access points from global routing
# The detailed router otherwise computes them again, which took two of the flow's eight minutes.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
