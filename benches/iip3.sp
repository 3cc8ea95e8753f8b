* ------------------------------------------------------------------------------
* iip3.sp      two-tone intermodulation at 2.432 and 2.452 GHz
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- tones
* 15.9 mV EMF per tone is -35 dBm available from 100 ohm. The level rides
* along in the data file, so a sweep over tone needs no second copy of it.
.param tone = 15.9m
v_level  tone_level  0  {tone}
v_one_p  src_p  mid_p  sin(0  {tone / 2}  2.432g)
v_two_p  mid_p  0      sin(0  {tone / 2}  2.452g)
v_one_n  src_n  mid_n  sin(0  {-tone / 2} 2.432g)
v_two_n  mid_n  0      sin(0  {-tone / 2} 2.452g)

.options method=trap

.control
option num_threads=1
* 8 ps steps: against 4 ps at tt IIP3 moved from -18.80 to -18.73 dBm
* (design notes, CI time).
tran 8p 100n 0 8p
linearize
let output = v(outp) - v(outn)
let source = v(inp) - v(inn)
let level = v(tone_level)
wrdata iip3.dat output source level
.endc

.end
