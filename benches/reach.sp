* ------------------------------------------------------------------------------
* reach.sp      f0 at the two ends of the bank, tail code 0
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include ../cells/qlc_bias.spice
.include ../cells/qlc_buffer.spice
.include ../cells/qlc_cal_tail.spice
.include ../cells/qlc_kick.spice
.include ../cells/qlc_divider.spice
.include ../cells/qlc_refdet.spice
.include fixture.spice

v_src_p  src_p  0  dc 0  ac  0.5
v_src_n  src_n  0  dc 0  ac -0.5

.control
option num_threads=1
alterparam qcode_run = 0
alterparam fcode_run = 0
reset
ac lin 1401 1.8g 3.2g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata reach_code0.dat response
destroy all

alterparam fcode_run = 31
reset
ac lin 1401 1.8g 3.2g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata reach_code31.dat response
.endc

.end
