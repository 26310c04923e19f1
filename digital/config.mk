# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts set-up of digital
# ----------------------------------------------------------------------------

export DESIGN_NAME     = digital
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(PROJECT)/rtl/digital.v
export SDC_FILE        = $(PROJECT)/digital/digital.sdc
export DIGITAL_SDC     = $(PROJECT)/digital/digital.sdc

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(PROJECT)/digital/post_cts.tcl
export TNS_END_PERCENT      = 100
