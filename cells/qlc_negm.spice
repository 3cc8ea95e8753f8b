* ------------------------------------------------------------------------------
* qlc_negm.spice      cross-coupled negative-gm pair on the tank
* ------------------------------------------------------------------------------

.subckt qlc_negm tankp tankn tail vss

* ---------------------------------------------------------------- pair
* Small W/L keeps the pair near gm/Id = 8, so one tail step moves Q gently
* and the ff_cold code 0 stays below Q = 25.
xm_p   tankp  tankn  tail  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.25  nf=2  ad=0.725  as=1.45  pd=5.58  ps=11.2   ; Gm0 0.6 mS at 0.3 mA
xm_n   tankn  tankp  tail  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.25  nf=2  ad=0.725  as=1.45  pd=5.58  ps=11.2

* ---------------------------------------------------------------- wiring
c_wire_tankp  tankp  vss  3f     ; estimated wire load
c_wire_tankn  tankn  vss  3f     ; estimated wire load
c_wire_tail   tail   vss  5f     ; estimated wire load

.ends qlc_negm
