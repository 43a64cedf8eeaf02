# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the calibration logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM        = sky130hd
export DESIGN_NAME     = ratcol_cal_gated
export DESIGN_NICKNAME = ratcol_cal
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/ratcol_cal.sv $(FLOW_DIR)/../rtl/ratcol_cal_gated.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1

# Ports get buf_2. The stock choice here was the delay cell clkdlybuf4s15_1,
# which put 0.46 ns on every trim output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Threads
export NUM_CORES = 2

# The flow's metric reports are skipped: the slack of each corner comes from
# a separate timing run on the routed design, one corner at a time.
export SKIP_REPORT_METRICS = 1
