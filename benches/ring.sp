* ------------------------------------------------------------------------------
* ring.sp      ring-down after a kick, recorded and next tail code
* ------------------------------------------------------------------------------

.include fixture.spice

* ---------------------------------------------------------------- kick
* 50 mV for 100 ps gives about 10 mV on the tank, so the pair stays linear
* and an unstable tank grows instead of settling into a limit cycle.
v_src_p  src_p  0  pwl(0 0  1n 0  1.02n  25m  1.1n  25m  1.12n 0)
v_src_n  src_n  0  pwl(0 0  1n 0  1.02n -25m  1.1n -25m  1.12n 0)

* ---------------------------------------------------------------- settings
* Trapezoidal at 2 ps, because Gear damps a lossless tank by itself.
.options method=trap
.param qcode_next = {min(qcode_rec + 1, 15)}
v_next  next_code  0  {qcode_next}

.control
option num_threads=1
tran 2p 18n 0 2p
let tank = v(xdut.tankp) - v(xdut.tankn)
let ring = v(outp) - v(outn)
meas tran kick_max max tank from=1n to=4n
meas tran kick_min min tank from=1n to=4n
meas tran early_max max ring from=4n to=8n
meas tran early_min min ring from=4n to=8n
meas tran late_max max ring from=14n to=18n
meas tran late_min min ring from=14n to=18n
let kick_mv = 1000 * max(abs(kick_max), abs(kick_min))
let decay_code_db = 20 * log10((early_max - early_min) / (late_max - late_min))
echo "kick_mv = $&kick_mv"
echo "decay_code_db = $&decay_code_db"

let next = v(next_code)[0]
alterparam qcode_run = $&next
reset
tran 2p 18n 0 2p
let ring = v(outp) - v(outn)
meas tran early_max max ring from=4n to=8n
meas tran early_min min ring from=4n to=8n
meas tran late_max max ring from=14n to=18n
meas tran late_min min ring from=14n to=18n
let decay_next_db = 20 * log10((early_max - early_min) / (late_max - late_min))
echo "decay_next_db = $&decay_next_db"
.endc

.end
