* ------------------------------------------------------------------------------
* qlc_kick.spice      calibration kick, charge step on the tank
* ------------------------------------------------------------------------------

.subckt qlc_kick kick tankp tankn vdd vss

* Every pfet is 0.18 um long, because at 0.15 um the kit's pfet leaks about
* 57 nA/um at ff, 1.98 V and 85 C, forty times more.

* ---------------------------------------------------------------- input
xm_in1_n    kick_1   kick     vss     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58    ; 4 fF on the controller
xm_in1_p    kick_1   kick     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.18  ad=0.435  as=0.435  pd=3.58   ps=3.58
xm_in2_n    kick_2   kick_1   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_in2_p    kick_2   kick_1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.18  ad=0.87   as=0.87   pd=6.58   ps=6.58
xm_in3_n    kick_b   kick_2   vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58    ; drives both branches
xm_in3_p    kick_b   kick_2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=9    l=0.18  ad=2.61   as=2.61   pd=18.58  ps=18.58

* ---------------------------------------------------------------- phases
* The true branch passes a transmission gate in place of an inverter, so both
* driver gates switch one stage after kick_b and the two charges land together.
xm_tg_n     kick_d   vdd      kick_b  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xm_tg_p     kick_d   vss      kick_b  vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.18  ad=1.74   as=1.74   pd=12.58  ps=12.58
xm_pre_n    kick_t   kick_b   vss     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xm_pre_p    kick_t   kick_b   vdd     vdd  sky130_fd_pr__pfet_01v8  w=12   l=0.18  ad=3.48   as=3.48   pd=24.58  ps=24.58   ; skew about 12 ps at tt

* ---------------------------------------------------------------- drivers
* The on-resistance sits in series with the coupling cap while kick is
* static, so the drivers are sized for tank loss, not for speed.
xm_drv_p_n  plate_p  kick_d   vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   ; 210 ohm at ss, 1.62 V, 85 C
xm_drv_p_p  plate_p  kick_d   vdd     vdd  sky130_fd_pr__pfet_01v8  w=28   l=0.18  ad=8.12   as=8.12   pd=56.58  ps=56.58   ; 200 ohm at ss, 1.62 V, 85 C
xm_drv_n_n  plate_n  kick_t   vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
xm_drv_n_p  plate_n  kick_t   vdd     vdd  sky130_fd_pr__pfet_01v8  w=28   l=0.18  ad=8.12   as=8.12   pd=56.58  ps=56.58

* ---------------------------------------------------------------- coupling
* Top plates on the tank, so the bottom plate's substrate load stays on the driver.
* The kick follows vdd and the MIM corner, from 12.3 mV at 1.62 V with low
* passives to 24.3 mV at 1.98 V with high passives.
xc_kick_p   tankp    plate_p  sky130_fd_pr__cap_mim_m3_1  w=2  l=2                                                            ; 9.2 fF, 17.5 mV peak at tt
xc_kick_n   tankn    plate_n  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

.ends qlc_kick
