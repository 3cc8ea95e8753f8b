* ------------------------------------------------------------------------------
* qlc_tail_dac.spice      4-bit binary tail current DAC for Q trim
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- unit
* 48 uA, a copy of the reference cascode at twice its width ratio
.subckt qlc_tail_unit tail enable nbias ncas vss
xm_sw   tail   enable  cas   vss  sky130_fd_pr__nfet_01v8  w=4      l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58    ; 10 mV drop at 48 uA
xm_cas  cas    ncas    sink  vss  sky130_fd_pr__nfet_01v8  w=7.68   l=0.5   ad=2.23  as=2.23  pd=15.9   ps=15.9    ; 1.92 x cascode unit
xm_snk  sink   nbias   vss   vss  sky130_fd_pr__nfet_01v8  w=15.36  l=1     ad=4.45  as=4.45  pd=31.3   ps=31.3    ; 1.92 x sink unit
.ends qlc_tail_unit

* ---------------------------------------------------------------- DAC
.subckt qlc_tail_dac tail qcode0 qcode1 qcode2 qcode3 nbias ncas vss

* base, always on
xm_bcas  tail   ncas   bsink  vss  sky130_fd_pr__nfet_01v8  w=12.8  l=0.5  ad=3.71  as=3.71  pd=26.2  ps=26.2   ; 80 uA keeps code 0 below Q = 25
xm_bsnk  bsink  nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=25.6  l=1    ad=7.42  as=7.42  pd=51.8  ps=51.8

* bit 0
xu0a   tail  qcode0  nbias  ncas  vss  qlc_tail_unit

* bit 1
xu1a   tail  qcode1  nbias  ncas  vss  qlc_tail_unit
xu1b   tail  qcode1  nbias  ncas  vss  qlc_tail_unit

* bit 2
xu2a   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xu2b   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xu2c   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xu2d   tail  qcode2  nbias  ncas  vss  qlc_tail_unit

* bit 3
xu3a   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3b   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3c   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3d   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3e   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3f   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3g   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xu3h   tail  qcode3  nbias  ncas  vss  qlc_tail_unit

* ---------------------------------------------------------------- wiring
c_wire_tail  tail  vss  10f    ; estimated wire load

.ends qlc_tail_dac
