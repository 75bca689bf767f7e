export DESIGN_NAME = fq_trim_sar
export PLATFORM    = sky130hd

FLOW_SOURCE  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/fq_trim_sar.sv
export SDC_FILE      = $(FLOW_SOURCE)/fq_trim_sar.sdc

# The flow unsets SDC_FILE after synthesis, and its own SDC copies lose the derate.
# rc_derate.tcl reads the derate again from here at every step.
export FRAQUIL_SDC = $(SDC_FILE)
export LAYER_PARASITICS_FILE = $(FLOW_SOURCE)/rc_derate.tcl

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

# RUN
export OR_SEED   = 1
export NUM_CORES = 2
export USE_FILL  = 1
