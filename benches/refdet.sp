* ------------------------------------------------------------------------------
* refdet.sp      reference-alive detector, stops and restarts
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The detector has its own supply source, so its current is read alone.
v_supply    vdd       0  {vdd}
v_detector  vdd_det   0  {vdd}
iref        vdd       iref  25u
xbias       iref  nbias  ncas  vcm  vdd  0  qlc_bias

* ---------------------------------------------------------------- schedule
* The stops and restarts fall in the middle of a phase, so every edge of the
* reference is one of the pulse source's own. The times are counted in cycles
* from the first rising edge at 5 ns, and the run ends after 90 cycles.
.param period     = 31.25n
.param duty       = 0.4
.param first      = 5n
.param high_time  = {duty * period}
.param low_time   = {period - high_time}
.param enable_on  = 200n
.param stop_high  = {first + 20 * period + high_time / 2}
.param start_high = {first + 44 * period + high_time / 2}
.param stop_low   = {first + 60 * period + high_time + low_time / 2}
.param start_low  = {first + 84 * period + high_time + low_time / 2}

v_clock      clock_raw  0  pulse(0 {vdd} {first - 0.1n} 0.2n 0.2n {high_time - 0.2n} {period})
v_hold_high  hold_high  0  pwl(0 0  {stop_high} 0  {stop_high + 0.1n} {vdd}  {start_high} {vdd}  {start_high + 0.1n} 0)
v_hold_low   hold_low   0  pwl(0 0  {stop_low} 0  {stop_low + 0.1n} {vdd}  {start_low} {vdd}  {start_low + 0.1n} 0)
b_clock      clock_set  0  v = max(v(clock_raw), v(hold_high)) * (1 - v(hold_low) / {vdd})
v_enable     enable_set 0  pwl(0 0  {enable_on} 0  {enable_on + 0.2n} {vdd})

* ---------------------------------------------------------------- drivers
* Bench inverter pairs. The reference line's 150 fF gives edges of about 1 ns.
xm_clock_1n  clock_mid   clock_set   0    0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_clock_1p  clock_mid   clock_set   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
xm_clock_2n  refclk      clock_mid   0    0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_clock_2p  refclk      clock_mid   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.49  as=0.49  pd=3.94  ps=3.94
c_clock_line refclk      0           150f
xm_en_1n     enable_mid  enable_set  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xm_en_1p     enable_mid  enable_set  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xm_en_2n     enable      enable_mid  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xm_en_2p     enable      enable_mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26

* ---------------------------------------------------------------- detector
xdut         refclk  enable  alive  nbias  vdd_det  0  qlc_refdet
c_alive      alive   0       10f

.control
option num_threads=1
save refclk enable alive hold_high hold_low vdd v_detector#branch
foreach duty 0.4 0.6
    alterparam duty = $duty
    reset
    tran 50p 2.82u 0 50p
    let half = v(vdd)[0] / 2
    let cycle = 31.25n

* ---------------------------------------------------------------- filter mode
    let current = -i(v_detector)
    meas tran idle_a avg current from=20n to=180n
    let refdet_idle_na = 1e9 * abs(idle_a)

* ---------------------------------------------------------------- enable
    meas tran t_enable when v(enable)=half rise=1
    meas tran t_ready when v(alive)=half rise=1
    let refdet_enable_ns = 1e9 * (t_ready - t_enable)

* ---------------------------------------------------------------- stop high
    meas tran t_stop_high when v(hold_high)=half rise=1
    meas tran t_start_high when v(hold_high)=half fall=1
    meas tran t_last_rise when v(refclk)=half rise=last from=0 to=$&t_stop_high
    meas tran t_fall_high when v(alive)=half fall=1 from=$&t_last_rise
    meas tran t_first_fall when v(refclk)=half fall=1 from=$&t_start_high
    meas tran t_back_high when v(alive)=half rise=1 from=$&t_first_fall
    let refdet_fall_high_ns = 1e9 * (t_fall_high - t_last_rise)
    let refdet_recover_high_ns = 1e9 * (t_back_high - t_first_fall)

* ---------------------------------------------------------------- stop low
    meas tran t_stop_low when v(hold_low)=half rise=1
    meas tran t_start_low when v(hold_low)=half fall=1
    meas tran t_last_fall when v(refclk)=half fall=last from=0 to=$&t_stop_low
    meas tran t_fall_low when v(alive)=half fall=1 from=$&t_last_fall
    meas tran t_first_rise when v(refclk)=half rise=1 from=$&t_start_low
    meas tran t_back_low when v(alive)=half rise=1 from=$&t_first_rise
    let refdet_fall_low_ns = 1e9 * (t_fall_low - t_last_fall)
    let refdet_recover_low_ns = 1e9 * (t_back_low - t_first_rise)

* ---------------------------------------------------------------- running
* Alive is read from two cycles after each start to the last edge before the next stop.
    let run_1 = t_enable + 2 * cycle
    let run_2 = t_first_fall + 2 * cycle
    let run_3 = t_first_rise + 2 * cycle
    let run_end = t_first_rise + 5 * cycle
    meas tran low_1 min v(alive) from=$&run_1 to=$&t_last_rise
    meas tran low_2 min v(alive) from=$&run_2 to=$&t_last_fall
    meas tran low_3 min v(alive) from=$&run_3 to=$&run_end
    let refdet_alive_min_v = min(min(low_1, low_2), low_3)

* ---------------------------------------------------------------- reference edge
    let level_10 = 0.2 * half
    let level_90 = 1.8 * half
    meas tran edge_10 when v(refclk)=level_10 rise=3
    meas tran edge_90 when v(refclk)=level_90 rise=3
    let refclk_edge_ns = 1e9 * (edge_90 - edge_10)

    echo "duty = $duty"
    echo "refdet_idle_na = $&refdet_idle_na"
    echo "refdet_enable_ns = $&refdet_enable_ns"
    echo "refdet_fall_high_ns = $&refdet_fall_high_ns"
    echo "refdet_fall_low_ns = $&refdet_fall_low_ns"
    echo "refdet_recover_high_ns = $&refdet_recover_high_ns"
    echo "refdet_recover_low_ns = $&refdet_recover_low_ns"
    echo "refdet_alive_min_v = $&refdet_alive_min_v"
    echo "refclk_edge_ns = $&refclk_edge_ns"
end
.endc

.end
