* ------------------------------------------------------------------------------
* divider.sp      tank clock divider on the buffered outputs
* ------------------------------------------------------------------------------

.include ../cells/qlc_bias.spice
.include ../cells/qlc_buffer.spice
.include ../cells/qlc_divider.spice

* ---------------------------------------------------------------- settings
* amp is the tank's differential peak, held through each tone run.
* quiet_only = 1 leaves out the tone runs (for mismatch samples of the quiet
* tank).
.param amp          = 0
.param fin          = 2.442g
.param enable_from  = 1
.param enable_on    = 1
.param quiet_only   = 0

* ---------------------------------------------------------------- supplies
* The divider has its own supply source, so its current is read alone.
v_vdd  vdd      0     {vdd}
v_div  vdd_div  0     {vdd}
i_ref  vdd      iref  25u
xbias  iref     nbias  ncas  vcm  vdd  0  qlc_bias

* ---------------------------------------------------------------- tank
* The tank nodes sit on the supply through the inductor. Each side is driven
* through 50 ohm.
b_tank_p  src_p  0  v = {vdd} + 0.5 * {amp} * sin(2 * pi * {fin} * time)
b_tank_n  src_n  0  v = {vdd} - 0.5 * {amp} * sin(2 * pi * {fin} * time)
r_tank_p  src_p  tankp  50
r_tank_n  src_n  tankn  50

* ---------------------------------------------------------------- buffers
xbufp    tankp  outp  nbias  ncas  vdd  0  qlc_buffer
xbufn    tankn  outn  nbias  ncas  vdd  0  qlc_buffer
c_mix_p  outp   0     200f
c_mix_n  outn   0     200f

* ---------------------------------------------------------------- divider
* The probes carry the input current for the admittance run and are 0 V
* otherwise. The enable steps from enable_from to enable_on at 1 ns through a
* 1 kohm pin driver.
v_probe_p  outp          inp     dc 0  ac  0.5
v_probe_n  outn          inn     dc 0  ac -0.5
v_enable   enable_drive  0       pwl(0 {vdd * enable_from}  1n {vdd * enable_from}  1.1n {vdd * enable_on})
r_enable   enable_drive  enable  1k
xdut       inp  inn  div_clk  enable  0  nbias  vdd_div  0  qlc_divider
c_load     div_clk       0       20f

* ---------------------------------------------------------------- flags
v_quiet    quiet_flag    0       {quiet_only}

* Trapezoidal, because Gear damps the tank signal by itself.
.options method=trap

.control
option num_threads=1
let pi_two = 2 * 3.14159265358979

* ---------------------------------------------------------------- filter mode
* Off current from the end of a transient, then the input load from an AC
* run at 2.442 GHz. The probes drive the two sides in antiphase as the tank does.
alterparam enable_from = 0
alterparam enable_on = 0
reset
tran 100p 40n
meas tran off_current_a avg i(v_div) from=30n to=40n
let off_current_ua = -1e6 * off_current_a
let quiet_only = v(quiet_flag)[0]
set off_current_ua = "$&off_current_ua"
set quiet_only = "$&quiet_only"
ac lin 1 2.442g 2.442g
let cin_p = imag(i(v_probe_p) / v(inp)) / (pi_two * frequency)
let cin_n = imag(i(v_probe_n) / v(inn)) / (pi_two * frequency)
let cin_p_ff = 1e15 * cin_p
let cin_n_ff = 1e15 * cin_n
let cin_ff = cin_p_ff
if cin_n_ff > cin_p_ff
  let cin_ff = cin_n_ff
end
set cin_ff = "$&cin_ff"
set cin_p_ff = "$&cin_p_ff"
set cin_n_ff = "$&cin_n_ff"

* ---------------------------------------------------------------- quiet tank
* Nothing switches with the tank quiet, so 20 ps steps are enough here. A
* divider made to self-oscillate gave the same edge counts at 2, 10 and 20 ps.
* Edges are counted over the last 300 ns, at the output and at the first latch,
* and the current over the same window shows that the divider was on.
alterparam enable_from = 0
alterparam enable_on = 1
alterparam amp = 0
reset
tran 20p 400n 0 20p
let half = v(vdd_div)[0] / 2
let samples = length(time)
let late = time[1, samples - 1] gt 100n
let high = v(div_clk) gt half
let quiet_edges = mean(late * abs(high[1, samples - 1] - high[0, samples - 2])) * (samples - 1)
let latch = v(xdut.mp) gt v(xdut.mn)
let quiet_latch_toggles = mean(late * abs(latch[1, samples - 1] - latch[0, samples - 2])) * (samples - 1)
meas tran on_current_a avg i(v_div) from=100n to=400n
let on_current_ma = -1e3 * on_current_a
set quiet_edges = "$&quiet_edges"
set on_current_ma = "$&on_current_ma"
set quiet_latch_toggles = "$&quiet_latch_toggles"

* ---------------------------------------------------------------- tank tone
* At each end of the band the tank is held at 50 mV, the least that the
* strong setting must give. At least four output periods must each span 16
* input cycles, counted at the buffered outputs.
if $quiet_only < 0.5
  alterparam enable_from = 1
  alterparam amp = 50m
  set run = 0
  foreach frequency_hz 2.1e9 2.9e9
    let run = $run + 1
    set run = "$&run"
    let fin = $frequency_hz
    let period = 16 / fin
    let stop = 2n + 6.5 * period
    set stop = "$&stop"
    set fin = "$&fin"
    alterparam fin = $&fin
    reset
    tran 4p $&stop 0 4p
    let fin = $fin
    let half = v(vdd_div)[0] / 2
    let good = 0
    let bad = 0
    let first = -1
    let last = -1
    let previous = -1
    let index = 1
    while index <= 40
      let edge = -1
      meas tran edge when v(div_clk)=$&half rise=$&index
      if edge < 0
        break
      end
      if previous > 0
        let exact = abs((edge - previous) * fin - 16) lt 0.5
        let good = good + exact
        let bad = bad + 1 - exact
        let last = edge
      else
        let first = edge
      end
      let previous = edge
      let index = index + 1
    end

* input cycles between the first and the last edge, a count that the mean
* over the samples gives only to rounding
    let input_cycles = 0
    if last > first
      let samples = length(time)
      let swing = v(outp) - v(outn)
      let positive = swing gt 0
      let window = (time[1, samples - 1] ge first) * (time[1, samples - 1] lt last)
      let input_cycles = mean(window * (positive[1, samples - 1] gt positive[0, samples - 2])) * (samples - 1)
    end
    let ok = (good ge 4) * (bad eq 0) * (abs(input_cycles - 16 * good) lt 0.5)
    let periods = good + bad
    if $run eq 1
      set ok_2p1 = "$&ok"
      set cycles_2p1 = "$&input_cycles"
      set periods_2p1 = "$&periods"
    end
    if $run eq 2
      set ok_2p9 = "$&ok"
      set cycles_2p9 = "$&input_cycles"
      set periods_2p9 = "$&periods"
    end
  end
end

* ---------------------------------------------------------------- figures
if $quiet_only < 0.5
  echo "ok_2p1 = $ok_2p1"
  echo "cycles_2p1 = $cycles_2p1"
  echo "periods_2p1 = $periods_2p1"
  echo "ok_2p9 = $ok_2p9"
  echo "cycles_2p9 = $cycles_2p9"
  echo "periods_2p9 = $periods_2p9"
end
echo "quiet_edges = $quiet_edges"
echo "quiet_latch_toggles = $quiet_latch_toggles"
echo "on_current_ma = $on_current_ma"
echo "off_current_ua = $off_current_ua"
echo "cin_ff = $cin_ff"
echo "cin_p_ff = $cin_p_ff"
echo "cin_n_ff = $cin_n_ff"
.endc

.end
