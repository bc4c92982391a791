# lux_sar on sky130hd, read by the stock flow from its run folder
# The flow script sets LUX_ROOT to the repository and copies lux_sar.sdc beside this file.
export DESIGN_NAME = lux_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(LUX_ROOT)/rtl/lux_sar.sv
export SDC_FILE = $(DESIGN_DIR)/lux_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# corners
# The flow repairs three corners together, the kit's views nearest to the specification's: ss at -40 C
# and 1.60 V, ff at 100 C and 1.95 V, and ff at -40 C and 1.95 V, which bounds hold at the cold end.
LUX_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast fast_cold
export SLOW_LIB_FILES = $(LUX_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LUX_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FAST_COLD_LIB_FILES = $(LUX_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
