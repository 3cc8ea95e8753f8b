* ------------------------------------------------------------------------------
* qlc_cal_tail.spice      calibration-only tail units
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- unit
* The DAC's own unit, so the threshold search counts in DAC units.
.subckt qlc_cal_unit tail enable nbias ncas vss
xm_sw   tail   enable  cas   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58    ; 10 mV drop
xm_cas  cas    ncas    sink  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.5   ad=0.725  as=0.725  pd=5.58  ps=5.58    ; 5/8 of the cascode unit
xm_snk  sink   nbias   vss   vss  sky130_fd_pr__nfet_01v8  w=5    l=1     ad=1.45   as=1.45   pd=10.6  ps=10.6    ; 5/8 of the sink unit
.ends qlc_cal_unit

* ---------------------------------------------------------------- units
.subckt qlc_cal_tail tail en_fine en_ext en_strong nbias ncas vss

* fine, half a unit
xm_fine_sw   tail       en_fine  fine_cas   vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   ; half the unit switch
xm_fine_cas  fine_cas   ncas     fine_sink  vss  sky130_fd_pr__nfet_01v8  w=1.25  l=0.5   ad=0.3625 as=0.3625 pd=3.08  ps=3.08   ; half the unit cascode
xm_fine_snk  fine_sink  nbias    vss        vss  sky130_fd_pr__nfet_01v8  w=2.5   l=1     ad=0.725  as=0.725  pd=5.58  ps=5.58   ; half the unit sink

* extension, 16 units
* Bit 5 of the threshold search, so thresholds above the DAC's top code can be found.
xext_0   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_1   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_2   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_3   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_4   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_5   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_6   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_7   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_8   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_9   tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_10  tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_11  tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_12  tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_13  tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_14  tail  en_ext  nbias  ncas  vss  qlc_cal_unit
xext_15  tail  en_ext  nbias  ncas  vss  qlc_cal_unit

* strong group, 32 units, one wide device a stage
* Far above threshold at every bank code, so the count never meets a quiet tank.
xm_strong_sw   tail         en_strong  strong_cas   vss  sky130_fd_pr__nfet_01v8  w=32   l=0.15  nf=8   ad=4.64  as=5.8    pd=34.32   ps=42.9    ; 32 unit switches
xm_strong_cas  strong_cas   ncas       strong_sink  vss  sky130_fd_pr__nfet_01v8  w=80   l=0.5   nf=32  ad=11.6  as=12.325 pd=89.28   ps=94.86   ; 32 unit cascodes
xm_strong_snk  strong_sink  nbias      vss          vss  sky130_fd_pr__nfet_01v8  w=160  l=1     nf=32  ad=23.2  as=24.65  pd=169.28  ps=179.86  ; 32 unit sinks

.ends qlc_cal_tail
