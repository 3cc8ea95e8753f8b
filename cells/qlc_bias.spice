* ------------------------------------------------------------------------------
* qlc_bias.spice      cascode mirror reference and input common mode
* ------------------------------------------------------------------------------

.subckt qlc_bias iref nbias ncas vcm vdd vss

* ---------------------------------------------------------------- reference
* Self-biased cascode, so the reference needs no second current. The drop
* across xr_drop sets the sink Vds (0.25 V at typical) from iref alone.
xr_drop  iref   nbias  vss  sky130_fd_pr__res_high_po  w=1  l=40                                          ; 13 kohm at 25 uA
xm_cas   nbias  iref   ref  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; cascode unit, 25 uA
xm_ref   ref    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=1    ad=2.32  as=2.32  pd=16.6  ps=16.6   ; sink unit, Vdsat 0.15 V at 25 uA

* ---------------------------------------------------------------- bias lines
xr_tie   iref   ncas   vss  sky130_fd_pr__res_high_po  w=1  l=10                                          ; keeps the pin off the line
xc_cas   ncas   vss    sky130_fd_pr__cap_mim_m3_1  w=15  l=15                                            ; 0.5 pF bypass
xc_bias  nbias  vss    sky130_fd_pr__cap_mim_m3_1  w=15  l=15                                            ; 0.5 pF bypass

* ---------------------------------------------------------------- common mode
* Two diodes in series follow the input pair Vgs and the sink headroom over
* process, so the pair sources stay near 0.6 V.
xr_vcm   vdd    vcm    vss  sky130_fd_pr__res_high_po  w=1  l=90                                          ; 30 kohm, 12 to 25 uA
xm_rep   vcm    vcm    mid  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58   ; input device density at 25 uA
xm_room  mid    mid    vss  vss  sky130_fd_pr__nfet_01v8  w=8    l=0.5   ad=2.32   as=2.32   pd=16.6  ps=16.6   ; sink plus cascode headroom
xc_vcm   vcm    vss    sky130_fd_pr__cap_mim_m3_1  w=15  l=15                                            ; 0.5 pF bypass

* ---------------------------------------------------------------- wiring
c_wire_nbias  nbias  vss  10f    ; estimated wire load
c_wire_ncas   ncas   vss  10f    ; estimated wire load
c_wire_vcm    vcm    vss  5f     ; estimated wire load

.ends qlc_bias
