* ------------------------------------------------------------------------------
* strong.sp      strong calibration setting at both ends of the bank
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

* ---------------------------------------------------------------- setting
* The whole DAC, the extension, the fine unit and the strong group, with the
* divider running and one kick at 2 ns, as the controller counts f0.
.param fine_run = 1  ext_run = 1  strong_run = 1  div_run = 1
.param kick_at = 2n
v_src_p  src_p  0  0
v_src_n  src_n  0  0

.options method=trap

.control
option num_threads=1
save xdut.tankp xdut.tankn
foreach bank 0 31
    alterparam fcode_run = $bank
    alterparam qcode_run = 15
    reset
* 8 ps steps: against 4 ps at tt the swing moved by 0.5% and the growth by
* 0.001 dB (design notes, CI time). The run ends off its step grid, because
* on the grid ngspice 45 stopped at the last point with a collapsed step.
    tran 8p 40.203n 0 8p
    let tank = v(xdut.tankp) - v(xdut.tankn)

* swing in two late windows, and the period from the last rising crossings
    meas tran early_high max tank from=20n to=30n
    meas tran early_low min tank from=20n to=30n
    meas tran late_high max tank from=30n to=40n
    meas tran late_low min tank from=30n to=40n
    meas tran cross_10 when tank=0 rise=1 from=30n
    meas tran cross_30 when tank=0 rise=21 from=30n
    let strong_swing_mv = 500 * (late_high - late_low)
    let strong_growth_db = 20 * log10((late_high - late_low) / (early_high - early_low))
    let strong_f_ghz = 20 / (cross_30 - cross_10) / 1e9
    echo "strong_swing_code{$bank}_mv = $&strong_swing_mv"
    echo "strong_growth_code{$bank}_db = $&strong_growth_db"
    echo "strong_f_code{$bank}_ghz = $&strong_f_ghz"
end
.endc

.end
