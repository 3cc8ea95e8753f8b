* ------------------------------------------------------------------------------
* fixture.spice      filter, supply, trim pins and mixer loads
* ------------------------------------------------------------------------------

.include ../cells/qlc_inductor.spice
.include ../cells/qlc_filter.spice

* ---------------------------------------------------------------- supply
* The power bench ramps the supply from zero with alterparam.
.param supply_start = {vdd}
.param supply_ramp  = 1n
vdd      vdd   0     pwl(0 {supply_start}  {supply_ramp} {vdd})
iref     vdd   iref  25u

* ---------------------------------------------------------------- source
* 100 ohm differential source, the bench drives src_p and src_n
r_src_p  src_p  inp  50
r_src_n  src_n  inn  50

* ---------------------------------------------------------------- trim pins
* Static codes through 1 kohm pin drivers. qcode_run is altered by searches.
.param fcode_run = fcode_rec
.param qcode_run = qcode_rec
.func bit(code, index) {floor(code / 2**index) - 2 * floor(code / 2**(index + 1))}
v_f0  pin_f0  0  {vdd * bit(fcode_run, 0)}
v_f1  pin_f1  0  {vdd * bit(fcode_run, 1)}
v_f2  pin_f2  0  {vdd * bit(fcode_run, 2)}
v_f3  pin_f3  0  {vdd * bit(fcode_run, 3)}
v_f4  pin_f4  0  {vdd * bit(fcode_run, 4)}
v_q0  pin_q0  0  {vdd * bit(qcode_run, 0)}
v_q1  pin_q1  0  {vdd * bit(qcode_run, 1)}
v_q2  pin_q2  0  {vdd * bit(qcode_run, 2)}
v_q3  pin_q3  0  {vdd * bit(qcode_run, 3)}
r_f0  pin_f0  fcode0  1k
r_f1  pin_f1  fcode1  1k
r_f2  pin_f2  fcode2  1k
r_f3  pin_f3  fcode3  1k
r_f4  pin_f4  fcode4  1k
r_q0  pin_q0  qcode0  1k
r_q1  pin_q1  qcode1  1k
r_q2  pin_q2  qcode2  1k
r_q3  pin_q3  qcode3  1k

* ---------------------------------------------------------------- calibration pins
* Filter mode unless a search alters the levels. The controller's outputs are
* modelled as 1 kohm drivers, and its kick as one rising edge at kick_at.
.param fine_run = 0  ext_run = 0  strong_run = 0  div_run = 0  cal_run = 0
.param kick_at = 1
.param clear_run = 0  clear_until = 1
v_fine    pin_fine    0  {vdd * fine_run}
v_ext     pin_ext     0  {vdd * ext_run}
v_strong  pin_strong  0  {vdd * strong_run}
v_div     pin_div     0  {vdd * div_run}
v_cal     pin_cal     0  {vdd * cal_run}
v_kick    pin_kick    0  pwl(0 0  {kick_at} 0  {kick_at + 50p} {vdd})
v_clear   pin_clear   0  pwl(0 {vdd * clear_run}  {clear_until} {vdd * clear_run}  {clear_until + 50p} 0)
v_refclk  pin_refclk  0  0
r_fine    pin_fine    en_fine    1k
r_ext     pin_ext     en_ext     1k
r_strong  pin_strong  en_strong  1k
r_div     pin_div     en_div     1k
r_cal     pin_cal     cal        1k
r_kick    pin_kick    kick       1k
r_clear   pin_clear   div_clear  1k
r_refclk  pin_refclk  refclk     1k

* ---------------------------------------------------------------- controller inputs
c_div_clk    div_clk    0  20f
c_ref_alive  ref_alive  0  5f

* ---------------------------------------------------------------- filter
xdut  vdd  0  inp  inn  outp  outn  iref  fcode0  fcode1  fcode2  fcode3  fcode4
+     qcode0  qcode1  qcode2  qcode3  en_fine  en_ext  en_strong  kick  en_div  div_clear  div_clk
+     refclk  cal  ref_alive  qlc_filter

* ---------------------------------------------------------------- mixer load
c_load_p  outp  0  200f
c_load_n  outn  0  200f
