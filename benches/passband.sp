* ------------------------------------------------------------------------------
* passband.sp      in-band tone against a 2.142 GHz tone
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- tones
v_centre_p  src_p  mid_p  sin(0  5m   2.442g)
v_stop_p    mid_p  0      sin(0  5m   2.142g)
v_centre_n  src_n  mid_n  sin(0  -5m  2.442g)
v_stop_n    mid_n  0      sin(0  -5m  2.142g)

.options method=trap

.control
option num_threads=1
* 8 ps steps: against 4 ps at tt the rejection moved from 17.79 to 17.80 dB
* (design notes, CI time).
tran 8p 50n 0 8p
linearize
let output = v(outp) - v(outn)
let source = v(inp) - v(inn)
wrdata passband.dat output source
.endc

.end
