* ------------------------------------------------------------------------------
* qlc_cap_bank.spice      5-bit switched MIM bank for f0 trim
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- unit
* The switch is drawn as three fingers with shared inner diffusions. Each
* finger is its own nf=1 line carrying its share of that diffusion, because
* with nf > 1 ngspice picks the model bin from the total width and the ff
* -40 C models then fail their parameter check.

.subckt qlc_cap_unit tankp tankn on off vdd vss

* plates
* 3.315 um square is 24.0 fF at nominal. The M3 bottom plate (c1) faces the
* tank, so its substrate capacitance adds to the fixed load and not to the
* off capacitance of the unit.
xplate_p       inner_p  tankp    sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.315
xplate_n       inner_n  tankn    sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.315

* switch
* 6.75 um in all is the widest switch that keeps the tt step above 10 fF. A
* wider one has less on loss, but its off capacitance takes from the step and
* from the range at ff with low caps.
xswitch_0      inner_p  on  inner_n  vss  sky130_fd_pr__nfet_01v8  w=2.25 l=0.15
+ ad=0.6525 as=0.3263 pd=5.08 ps=2.54
xswitch_1      inner_n  on  inner_p  vss  sky130_fd_pr__nfet_01v8  w=2.25 l=0.15
+ ad=0.3263 as=0.3263 pd=2.54 ps=2.54
xswitch_2      inner_p  on  inner_n  vss  sky130_fd_pr__nfet_01v8  w=2.25 l=0.15
+ ad=0.3263 as=0.6525 pd=2.54 ps=5.08

* inner node bias
* Minimum width: no signal current flows here, and every junction adds to the
* off capacitance. The pull-ups lift the off inner nodes to about vdd - Vt,
* which reverse-biases the switch junctions and holds its Vgs negative.
xpull_down_p   inner_p  on   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_down_n   inner_n  on   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up_p     vdd      off  inner_p  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up_n     vdd      off  inner_n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends qlc_cap_unit

* ---------------------------------------------------------------- driver
* The load is static, so the second stage is sized only to hold the switch
* gates quiet against coupling from the tank; the first stage is minimum.

.subckt qlc_cap_driver code on off vdd vss

xfirst_n       off  code  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_p       off  code  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsecond_n      on   off   vss  vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15
+ ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xsecond_p      on   off   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15
+ ad=0.5800 as=0.5800 pd=4.58 ps=4.58

.ends qlc_cap_driver

* ---------------------------------------------------------------- bank

.subckt qlc_cap_bank tankp tankn fcode0 fcode1 fcode2 fcode3 fcode4 vdd vss

* drivers
xdriver_0   fcode0  on0  off0  vdd  vss  qlc_cap_driver
xdriver_1   fcode1  on1  off1  vdd  vss  qlc_cap_driver
xdriver_2   fcode2  on2  off2  vdd  vss  qlc_cap_driver
xdriver_3   fcode3  on3  off3  vdd  vss  qlc_cap_driver
xdriver_4   fcode4  on4  off4  vdd  vss  qlc_cap_driver

* bit 0
xunit_0_0   tankp  tankn  on0  off0  vdd  vss  qlc_cap_unit

* bit 1
xunit_1_0   tankp  tankn  on1  off1  vdd  vss  qlc_cap_unit
xunit_1_1   tankp  tankn  on1  off1  vdd  vss  qlc_cap_unit

* bit 2
xunit_2_0   tankp  tankn  on2  off2  vdd  vss  qlc_cap_unit
xunit_2_1   tankp  tankn  on2  off2  vdd  vss  qlc_cap_unit
xunit_2_2   tankp  tankn  on2  off2  vdd  vss  qlc_cap_unit
xunit_2_3   tankp  tankn  on2  off2  vdd  vss  qlc_cap_unit

* bit 3
xunit_3_0   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_1   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_2   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_3   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_4   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_5   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_6   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit
xunit_3_7   tankp  tankn  on3  off3  vdd  vss  qlc_cap_unit

* bit 4
xunit_4_0   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_1   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_2   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_3   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_4   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_5   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_6   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_7   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_8   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_9   tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_10  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_11  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_12  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_13  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_14  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit
xunit_4_15  tankp  tankn  on4  off4  vdd  vss  qlc_cap_unit

.ends qlc_cap_bank
