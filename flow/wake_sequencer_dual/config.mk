export DESIGN_NAME = wake_sequencer_dual
export DESIGN_NICKNAME = wake_sequencer_dual
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/wake_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slow and fast corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest views stand in:
# ss at 1.60 V and 100 C, and ff at 1.95 V and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# Twice the single lane's cells at about the same density.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export TNS_END_PERCENT = 100

# port buffers and clock tree, as for the single lane
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
