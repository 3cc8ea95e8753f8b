* qlc_filter with the calibration controller in d_cosim
* ------------------------------------------------------------------------------
* cosim.sp      filter on transistors run by the controller's RTL
* ------------------------------------------------------------------------------

.include ../cells/qlc_inductor.spice
.include ../cells/qlc_filter.spice

* ---------------------------------------------------------------- supply
vdd   vdd  0     {vdd}
iref  vdd  iref  25u

* ---------------------------------------------------------------- muted input
* 100 ohm differential source with no signal
r_src_p  inp  0  50
r_src_n  inn  0  50

* ---------------------------------------------------------------- reference and pins
* 32 MHz, first rising edge at 10 ns. cal rises between the third and fourth
* edges after rst_n, once the controller has seen it low and armed.
v_refclk  refclk  0  pulse(0 {vdd}  10n  100p  100p  15.525n  31.25n)
v_rst_n   rst_n   0  pwl(0 0  20n 0  20.1n {vdd})
v_cal     cal     0  pwl(0 0  120n 0  120.1n {vdd})

* ---------------------------------------------------------------- bridges
* Levels and edges of the kit's 1.8 V logic. One threshold at half the supply,
* because an adc_bridge with a band in between sends an unknown state, and a
* 0 to x to 1 edge clocks a Verilog flop twice.
.param logic_edge  = 100p
.param logic_delay = 50p
.param clock_to_q  = 350p

a_inputs  [refclk rst_n cal ref_alive div_clk]
+         [d_refclk d_rst_n d_cal d_ref_alive d_div_clk]  logic_in
.model logic_in  adc_bridge  in_low={vdd / 2}  in_high={vdd / 2}
+                            rise_delay={logic_delay}  fall_delay={logic_delay}

* ---------------------------------------------------------------- controller
* The wrapper packs the ports most significant bit first, in the order below.
a_controller  [d_refclk d_rst_n d_cal d_ref_alive d_div_clk]
+             [d_fcode4 d_fcode3 d_fcode2 d_fcode1 d_fcode0 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+              d_en_fine d_en_ext d_en_strong d_kick d_en_div d_div_clear d_cal_done d_cal_fail]  controller
.model controller  d_cosim  simulation="ivlng"  sim_args=["qlc_cal_cosim.vvp"]  delay={clock_to_q}

a_outputs  [d_fcode4 d_fcode3 d_fcode2 d_fcode1 d_fcode0 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+           d_en_fine d_en_ext d_en_strong d_kick d_en_div d_div_clear]
+          [fcode4 fcode3 fcode2 fcode1 fcode0 qcode3 qcode2 qcode1 qcode0
+           en_fine en_ext en_strong kick en_div div_clear]  logic_out
.model logic_out  dac_bridge  out_low=0  out_high={vdd}  t_rise={logic_edge}  t_fall={logic_edge}

* ---------------------------------------------------------------- filter
xdut  vdd  0  inp  inn  outp  outn  iref  fcode0  fcode1  fcode2  fcode3  fcode4
+     qcode0  qcode1  qcode2  qcode3  en_fine  en_ext  en_strong  kick  en_div  div_clear  div_clk
+     refclk  cal  ref_alive  qlc_filter

c_div_clk    div_clk    0  20f
c_ref_alive  ref_alive  0  5f
c_load_p     outp       0  200f
c_load_n     outn       0  200f

* ---------------------------------------------------------------- run
* Trapezoidal at 4 ps, because Gear damps a lossless tank by itself. The
* window closes near 670 ns and the first count is read near 760 ns.
.options method=trap

.control
option num_threads=1
save xdut.tankp xdut.tankn div_clk ref_alive en_strong div_clear
tran 4p 820n 0 4p
let tank = v(xdut.tankp) - v(xdut.tankn)
wrdata cosim.dat tank v(div_clk) v(ref_alive) v(en_strong) v(div_clear)
.endc

.end
