* ------------------------------------------------------------------------------
* ac.sp      trimmed response: f0, Q_enh and gain
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

v_src_p  src_p  0  dc 0  ac  0.5
v_src_n  src_n  0  dc 0  ac -0.5

.control
option num_threads=1
ac lin 1601 2.0g 2.8g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata ac.dat response
.endc

.end
