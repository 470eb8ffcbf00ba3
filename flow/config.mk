export DESIGN_NAME = arcwake_trim
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/arcwake_trim.sv
export SDC_FILE      = $(FLOW_DIR)/arcwake_trim.sdc

# CORNERS
# The register runs from the analog supply of 1.1 to 1.3 V, and sky130_fd_sc_hd has no Liberty
# below 1.28 V. The slow corner is the lowest-voltage ss view (ss, -40 C, 1.28 V), cold because
# these cells are slower cold than hot at low voltage. It does not bound setup at 1.1 V, where
# the same cells are several times slower, so the SDC gives the host inputs half of the low
# phase. The fast corner (ff, -40 C, 1.56 V) lies above the 1.3 V maximum and is faster than
# any real operating point, so it bounds hold from the safe side.
# Synthesis maps with the platform's typical view, since there is no logic between the flops.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# FLOORPLAN
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.60

# REPAIR AND ROUTING
# The ports stay unbuffered because every buffer only adds leakage to a block that is idle
# for its whole life. Repair must not pick the clock delay buffers, which take about 4 ns each
# at the slow corner.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED   = 7
export NUM_CORES = 2
