# DESIGN
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = plf_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/plf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/plf_seq.sdc

# The stock flow reads the period from the SDC as picoseconds, and ours is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
# Slow is the cold end at just under the lowest supply of 1.62 V, fast the cold end at just
# under the highest of 1.98 V, which is faster than the hot one. Synthesis keeps the
# platform's typical view.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# RUN
export NUM_CORES = 2
