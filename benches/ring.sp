* ------------------------------------------------------------------------------
* ring.sp      tank ring-down after a kick, recorded and next tail code
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- kick
* 50 mV for 100 ps gives about 10 mV on the tank, so the pair stays linear
* and an unstable tank grows instead of settling into a limit cycle.
v_src_p  src_p  0  pwl(0 0  1n 0  1.02n  25m  1.1n  25m  1.12n 0)
v_src_n  src_n  0  pwl(0 0  1n 0  1.02n -25m  1.1n -25m  1.12n 0)

* ---------------------------------------------------------------- settings
* Trapezoidal at 4 ps, because Gear damps a lossless tank by itself.
.options method=trap
.param qcode_next = {min(qcode_rec + 1, 15)}
v_next  next_code  0  {qcode_next}

.control
option num_threads=1
save xdut.tankp xdut.tankn next_code
tran 4p 18n 0 4p
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata ring_code.dat tank
let next = v(next_code)[0]

alterparam qcode_run = $&next
reset
tran 4p 18n 0 4p
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata ring_next.dat tank
.endc

.end
