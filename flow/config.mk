# ------------------------------------------------------------------------------
# config.mk      OpenROAD flow settings of the calibration controller
# ------------------------------------------------------------------------------

export DESIGN_NAME        = qlc_cal
export DESIGN_NICKNAME    = qlc_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(QLC_ROOT)/rtl/qlc_sync.sv $(QLC_ROOT)/rtl/qlc_cal.sv
export SDC_FILE           = $(QLC_ROOT)/flow/qlc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock half-adder map gives the tank counter a ripple carry that misses
# 200 MHz at the slow corner, so ABC builds the incrementer instead.
export ADDER_MAP_FILE     :=

# ---------------------------------------------------------------- corners
LIB_HOME                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and repair
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100
