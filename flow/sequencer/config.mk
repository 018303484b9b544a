export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT  := $(abspath $(SEQUENCER_DIR)/../..)
SKY130HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# one met4 and one met5 strap of the stock grid need a core of about 30 um
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# run bounds
# cap every repair and routing loop, so that the flow's run time has a bound
export MAX_REPAIR_TIMING_ITER = 10
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_GRT = 3
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3

# skip the metrics, which nothing reads, because their report_checks -from can hang on an input that gates
# the clock, as test_en does through the latch
export SKIP_REPORT_METRICS = 1

export OR_SEED = 1
