PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT ?= /opt/pdk
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# The converter's slow corner is ss at 1.5 V and 0 C and its fast one ff at 1.95 V and 70 C.
# Take the nearest views on the pessimistic side: ss at 1.44 V and -40 C, ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
export SYNTH_ARGS = -noabc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# ROUTING
export OR_SEED = 17

# THREADS
# Keep to two threads: other simulations share the machine's cores.
export NUM_CORES = 2
