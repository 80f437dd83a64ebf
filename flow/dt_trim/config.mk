TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(abspath $(TRIM_FLOW_DIR)/../..)
TRIM_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dt_trim
export DESIGN_NICKNAME = dt_trim
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(TRIM_ROOT)/rtl/dt_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# The SDC is in ns and abc takes its target in ps.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# CORNERS
# At 1.60 V the kit's ss cells are slower cold than hot, so ss at -40 C stands below both ss_hot
# and ss_cold. ff at 1.95 V and -40 C is the kit's nearest view to ff_cold (1.98 V, -20 C), and
# the 30 mV it lacks is left to HOLD_SLACK_MARGIN. Synthesis still maps at typical. run.tcl
# times 6_final.odb with these same views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The stock repair after the tree runs before the port delays can count from the tree, so it is
# skipped and post_cts.tcl repairs once the SDC is read again. SDC_FILE is erased by then, so the
# path travels as TRIM_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ROUTING
export OR_SEED = 7
export DETAILED_ROUTE_END_ITERATION = 64
