* ------------------------------------------------------------------------------
* qlc_inductor.spice      centre-tapped 5 nH tank inductor model
* ------------------------------------------------------------------------------
* Lumped pi-model of the differential spiral, Q0 = 15 at 2.442 GHz and 27 C.
* It stays outside the drawn core, because the extractor gives no inductance.

.subckt qlc_inductor tankp tankn vdd vss

* ---------------------------------------------------------------- halves
* The halves are uncoupled, so each holds exactly half of Ls.
l_p        tankp    series_p   2.5n
r_p        series_p vdd        2.39    tc1=3e-3
l_n        tankn    series_n   2.5n
r_n        series_n vdd        2.39    tc1=3e-3

* ---------------------------------------------------------------- substrate
c_sub_p    tankp    sub_p      50f
r_sub_p    sub_p    vss        200
c_sub_n    tankn    sub_n      50f
r_sub_n    sub_n    vss        200
c_sub_tap  vdd      sub_tap    30f
r_sub_tap  sub_tap  vss        100

.ends qlc_inductor
