# Phase generator in the stock OpenROAD flow (sky130hd), read by flow/orfs/run.sh
HAMROT_ORFS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HAMROT_ROOT := $(abspath $(HAMROT_ORFS)/../..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phasegen
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAMROT_ROOT)/rtl/phasegen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HAMROT_ORFS)/phasegen.sdc

# Slow and cold at the lowest supply, fast and hot at the highest: the
# nearest views to the locked corners (ss -40 C 1.62 V, ff 85 C 1.98 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Magic finds licon.8a inside the clkdlybuf4s cells' own layout, so the
# resizer must not pick them as port or hold buffers
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s*

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.7

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fixed seeds
export OR_SEED = 42

# Slack of each corner in reports/.../6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(HAMROT_ORFS)/corner_slack.tcl
