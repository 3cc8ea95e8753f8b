* ------------------------------------------------------------------------------
* kick.sp      calibration kick on the tank at tail code 0
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* The input is muted during calibration.
v_src_p  src_p  0  0
v_src_n  src_n  0  0

* ---------------------------------------------------------------- kick alone
* Two more kicks on their own supplies, held at 0 and at 1, give the filter-mode
* current and, through the AC sources on their tank pins, the load on the tank.
* A third one on the kick line shows the plate edges. Its tank pins sit on the
* supply, because 9 fF against 1.7 pF barely moves the tank.
v_alone_low   supply_low   0  {vdd}
v_alone_high  supply_high  0  {vdd}
v_level_low   level_low    0  0
v_level_high  level_high   0  {vdd}
r_level_low   level_low    kick_low   1k
r_level_high  level_high   kick_high  1k
v_low_p       low_p        0  dc {vdd}  ac 0.5
v_low_n       low_n        0  dc {vdd}  ac 0.5 180
v_high_p      high_p       0  dc {vdd}  ac 0.5
v_high_n      high_n       0  dc {vdd}  ac 0.5 180
xkick_low     kick_low   low_p   low_n   supply_low   0  qlc_kick
xkick_high    kick_high  high_p  high_n  supply_high  0  qlc_kick
xkick_edge    kick       vdd     vdd     vdd          0  qlc_kick

* ---------------------------------------------------------------- settings
* Trapezoidal at 2 ps, because Gear damps a lossless tank by itself.
.options method=trap

.control
option num_threads=1
save xdut.tankp xdut.tankn kick supply_low xkick_edge.plate_p xkick_edge.plate_n
+ v_alone_low#branch v_alone_high#branch
+ v_low_p#branch v_low_n#branch v_high_p#branch v_high_n#branch

* ---------------------------------------------------------------- kicks
* The fixture's kick source, 1 kohm and 50 ps edges, gets a falling edge too.
alterparam qcode_run = 0
reset
let high = @v_level_high[dc]
alter @v_kick[pwl] = [ 0 0  2n 0  2.05n $&high  14n $&high  14.05n 0 ]
tran 2p 15.5n 0 2p

* The peak is read over 1 ns (2.4 cycles) after each edge, against the mean of
* the two cycles before it.
let tank = v(xdut.tankp) - v(xdut.tankn)
let half = v(supply_low)[0] / 2
meas tran t_rise when v(kick)=half rise=1
meas tran t_fall when v(kick)=half fall=1
let rise_start = t_rise - 0.82n
let fall_start = t_fall - 0.82n
let rise_end = t_rise + 1n
let fall_end = t_fall + 1n
meas tran rise_base avg tank from=$&rise_start to=$&t_rise
meas tran rise_high max tank from=$&t_rise to=$&rise_end
meas tran rise_low min tank from=$&t_rise to=$&rise_end
meas tran fall_base avg tank from=$&fall_start to=$&t_fall
meas tran fall_high max tank from=$&t_fall to=$&fall_end
meas tran fall_low min tank from=$&t_fall to=$&fall_end
let kick_rise_mv = 1000 * max(rise_high - rise_base, rise_base - rise_low)
let kick_fall_mv = 1000 * max(fall_high - fall_base, fall_base - fall_low)
let kick_least_mv = min(kick_rise_mv, kick_fall_mv)
set kick_least_mv = "$&kick_least_mv"
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"

* ---------------------------------------------------------------- edges
let level_10 = 0.2 * half
let level_90 = 1.8 * half
meas tran plate_10 when v(xkick_edge.plate_p)=level_10 rise=1
meas tran plate_90 when v(xkick_edge.plate_p)=level_90 rise=1
meas tran plate_p_rise when v(xkick_edge.plate_p)=half rise=1
meas tran plate_n_fall when v(xkick_edge.plate_n)=half fall=1
meas tran plate_p_fall when v(xkick_edge.plate_p)=half fall=1
meas tran plate_n_rise when v(xkick_edge.plate_n)=half rise=1
let kick_edge_ps = 1e12 * (plate_90 - plate_10)
let kick_skew_ps = 1e12 * max(abs(plate_n_fall - plate_p_rise), abs(plate_n_rise - plate_p_fall))
echo "kick_edge_ps = $&kick_edge_ps"
echo "kick_skew_ps = $&kick_skew_ps"

* ---------------------------------------------------------------- filter mode
let low_current = -i(v_alone_low)
let high_current = -i(v_alone_high)
meas tran idle_low avg low_current from=1n to=$&t_fall
meas tran idle_high avg high_current from=1n to=$&t_fall
let kick_idle_na = 1e9 * max(abs(idle_low), abs(idle_high))
echo "kick_idle_na = $&kick_idle_na"

* ---------------------------------------------------------------- tank load
ac lin 1 2.442g 2.442g
let omega = 2 * pi * real(frequency)
let admittance_low_p = -i(v_low_p) / 0.5
let admittance_low_n = -i(v_low_n) / (-0.5)
let admittance_high_p = -i(v_high_p) / 0.5
let admittance_high_n = -i(v_high_n) / (-0.5)
let cap_low = max(imag(admittance_low_p), imag(admittance_low_n))
let cap_high = max(imag(admittance_high_p), imag(admittance_high_n))
let kick_cap_ff = 1e15 * max(cap_low, cap_high) / omega
* Differential conductance: half the conductance of one side to ground.
let loss_low = max(real(admittance_low_p), real(admittance_low_n)) / 2
let loss_high = max(real(admittance_high_p), real(admittance_high_n)) / 2
let kick_loss_us = 1e6 * max(loss_low, loss_high)

echo "kick_cap_ff = $&kick_cap_ff"
echo "kick_loss_us = $&kick_loss_us"

* ---------------------------------------------------------------- decision amplitude
* With the divider on, the steady tank amplitude at which the latch clock
* reaches its offset: the offset at the operating point over the gain from
* the tank to the latch clock at the tank's resonance.
alterparam div_run = 1
reset
op
let clock_offset = abs(v(xdut.xdivider.ckp) - v(xdut.xdivider.ckn))
set clock_offset = "$&clock_offset"
alter @v_src_p[acmag] = 0.5
alter @v_src_n[acmag] = 0.5
alter @v_src_n[acphase] = 180
ac lin 801 2.1g 2.9g
let tank_ac = abs(v(xdut.tankp) - v(xdut.tankn))
let clock_ac = abs(v(xdut.xdivider.ckp) - v(xdut.xdivider.ckn))
let peak = vecmax(tank_ac)
let at_peak = tank_ac ge peak
let gain = mean(clock_ac * at_peak) / mean(tank_ac * at_peak)
let decision_mv = 1000 * $clock_offset / gain
let kick_margin = $kick_least_mv / decision_mv
echo "clock_offset_v = $clock_offset"
echo "decision_mv = $&decision_mv"
echo "kick_margin = $&kick_margin"
.endc

.end
