* ------------------------------------------------------------------------------
* qlc_tail_dac.spice      4-bit binary tail current DAC for Q trim
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- unit
* 15.6 uA, 5/8 of the reference unit of qlc_bias
.subckt qlc_tail_unit tail enable nbias ncas vss
xm_sw   tail   enable  cas   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58    ; 10 mV drop
xm_cas  cas    ncas    sink  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.5   ad=0.725  as=0.725  pd=5.58  ps=5.58    ; 5/8 of the cascode unit
xm_snk  sink   nbias   vss   vss  sky130_fd_pr__nfet_01v8  w=5    l=1     ad=1.45   as=1.45   pd=10.6  ps=10.6    ; 5/8 of the sink unit
.ends qlc_tail_unit

* ---------------------------------------------------------------- DAC
.subckt qlc_tail_dac tail qcode0 qcode1 qcode2 qcode3 nbias ncas vdd vss

* base
* Two units held on. The base is drawn as the same unit cells as the bits,
* so it keeps their ratio over process and mismatch.
xbase_0  tail  vdd  nbias  ncas  vss  qlc_tail_unit
xbase_1  tail  vdd  nbias  ncas  vss  qlc_tail_unit

* bit 0
xbit0_0   tail  qcode0  nbias  ncas  vss  qlc_tail_unit

* bit 1
xbit1_0   tail  qcode1  nbias  ncas  vss  qlc_tail_unit
xbit1_1   tail  qcode1  nbias  ncas  vss  qlc_tail_unit

* bit 2
xbit2_0   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xbit2_1   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xbit2_2   tail  qcode2  nbias  ncas  vss  qlc_tail_unit
xbit2_3   tail  qcode2  nbias  ncas  vss  qlc_tail_unit

* bit 3
xbit3_0   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_1   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_2   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_3   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_4   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_5   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_6   tail  qcode3  nbias  ncas  vss  qlc_tail_unit
xbit3_7   tail  qcode3  nbias  ncas  vss  qlc_tail_unit

.ends qlc_tail_dac
