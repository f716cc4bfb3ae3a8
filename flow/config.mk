export DESIGN_NAME = knivel_sar
export PLATFORM = sky130hd

KNIVEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(KNIVEL_ROOT)/rtl/knivel_sar.sv $(KNIVEL_ROOT)/rtl/knivel_gain.sv
export SDC_FILE = $(KNIVEL_ROOT)/flow/knivel_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the kit's ss cells are slower at -40 C than at 100 C, so the cold view is the slow one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED = 1
