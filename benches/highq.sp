* ------------------------------------------------------------------------------
* highq.sp      response and tank ring-down at the high-Q code
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- source
* A small AC drive and the same 10 mV tank kick as the ring bench
v_src_p  src_p  0  dc 0  ac  0.5  pwl(0 0  1n 0  1.02n  25m  1.1n  25m  1.12n 0)
v_src_n  src_n  0  dc 0  ac -0.5  pwl(0 0  1n 0  1.02n -25m  1.1n -25m  1.12n 0)

.options method=trap
.param qcode_high = qcode_high_rec
v_high  high_code  0  {qcode_high}

.control
option num_threads=1
op
let high = v(high_code)
alterparam qcode_run = $&high
reset
ac lin 1601 2.0g 2.8g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata ac.dat response

save xdut.tankp xdut.tankn
tran 2p 18n 0 2p
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata ring_high.dat tank
.endc

.end
