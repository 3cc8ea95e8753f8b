# ------------------------------------------------------------------------------
# qlc_cal.sdc      clocks and port timing of the calibration controller
# ------------------------------------------------------------------------------

current_design qlc_cal

# ---------------------------------------------------------------- clocks
set ref_period 31.25
set div_period 5.0

create_clock -name refclk  -period $ref_period [get_ports refclk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# The divided tank clock is unrelated to the reference. Every crossing goes
# through a two-flop synchroniser or is a bus read only once it is static.
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks div_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set clock_ports [get_ports {refclk div_clk}]
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X $clock_ports
set_load 0.010 [all_outputs]

set_input_delay  -clock refclk -max [expr 0.2 * $ref_period] $data_inputs
set_input_delay  -clock refclk -min 0.0                      $data_inputs
set_output_delay -clock refclk -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock refclk -min 0.0                      [all_outputs]

# cal, rst_n and ref_alive are asynchronous to refclk and enter through
# synchronisers or gate outputs directly, so they have no hold or removal check.
set_false_path -hold -from [get_ports {cal rst_n ref_alive}]

set_max_transition 1.0 [current_design]
