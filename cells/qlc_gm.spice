* ------------------------------------------------------------------------------
* qlc_gm.spice      source-degenerated input transconductor
* ------------------------------------------------------------------------------

.subckt qlc_gm inp inn tankp tankn vcm nbias ncas vss

* ---------------------------------------------------------------- coupling
xc_inp   inp    gate_p  sky130_fd_pr__cap_mim_m3_1  w=22  l=22                          ; 1 pF, k_in near 0.9
xc_inn   inn    gate_n  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xr_gp    vcm    gate_p  vss  sky130_fd_pr__res_high_po  w=0.69  l=21                      ; 10 kohm, corner at 16 MHz
xr_gn    vcm    gate_n  vss  sky130_fd_pr__res_high_po  w=0.69  l=21

* ---------------------------------------------------------------- pair
* L = 0.25 um cuts the drain conductance on the tank to a third of minimum length.
xm_p     tankn  gate_p  src_p  vss  sky130_fd_pr__nfet_01v8  w=100  l=0.25  nf=20  ad=14.5  as=15.9  pd=106  ps=116   ; gm 9.3 mS at 0.6 mA
xm_n     tankp  gate_n  src_n  vss  sky130_fd_pr__nfet_01v8  w=100  l=0.25  nf=20  ad=14.5  as=15.9  pd=106  ps=116
xr_deg   src_p  src_n   vss  sky130_fd_pr__res_high_po  w=5.73  l=3.65                    ; 2 Rs = 280 ohm, gm Rs at its floor of 1.3

* ---------------------------------------------------------------- sinks
xm_cp    src_p  ncas    cas_p  vss  sky130_fd_pr__nfet_01v8  w=96   l=0.5  nf=24  ad=13.9  as=15.1  pd=103  ps=112   ; 24 cascode units, 0.6 mA
xm_sp    cas_p  nbias   vss    vss  sky130_fd_pr__nfet_01v8  w=192  l=1    nf=24  ad=27.8  as=30.2  pd=199  ps=216   ; 24 sink units
xm_cn    src_n  ncas    cas_n  vss  sky130_fd_pr__nfet_01v8  w=96   l=0.5  nf=24  ad=13.9  as=15.1  pd=103  ps=112
xm_sn    cas_n  nbias   vss    vss  sky130_fd_pr__nfet_01v8  w=192  l=1    nf=24  ad=27.8  as=30.2  pd=199  ps=216

.ends qlc_gm
