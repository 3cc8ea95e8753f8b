* ------------------------------------------------------------------------------
* qlc_core.spice      filter core: input pair, tank trims, fixed C
* ------------------------------------------------------------------------------

* The blocks are included here, so that LVS of the drawn core has the whole
* hierarchy. Their wiring comes from the extraction.
.include qlc_gm.spice
.include qlc_negm.spice
.include qlc_tail_dac.spice
.include qlc_cap_bank.spice

.subckt qlc_core inp inn tankp tankn fcode0 fcode1 fcode2 fcode3 fcode4
+ qcode0 qcode1 qcode2 qcode3 vcm nbias ncas vdd vss tail

xgm    inp  inn  tankp  tankn  vcm  nbias  ncas  vss  qlc_gm
xnegm  tankp  tankn  tail  vss  qlc_negm
xdac   tail  qcode0  qcode1  qcode2  qcode3  nbias  ncas  vdd  vss  qlc_tail_dac
xbank  tankp  tankn  fcode0  fcode1  fcode2  fcode3  fcode4  vdd  vss  qlc_cap_bank

* ---------------------------------------------------------------- fixed C
* C_PC is split into two plates of opposite orientation to keep the tank symmetric.
xc_pc_p  tankp  tankn  sky130_fd_pr__cap_mim_m3_1  w=10.71  l=10.71
xc_pc_n  tankn  tankp  sky130_fd_pr__cap_mim_m3_1  w=10.71  l=10.71

.ends qlc_core
