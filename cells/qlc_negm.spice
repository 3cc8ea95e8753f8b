* ------------------------------------------------------------------------------
* qlc_negm.spice      cross-coupled negative-gm pair on the tank
* ------------------------------------------------------------------------------

.subckt qlc_negm tankp tankn tail vss

* ---------------------------------------------------------------- pair
* Moderate inversion, so Gm0 grows nearly with the tail current and the 4-bit
* DAC spans the cold and hot tank losses. Four 4.5 um fingers each, drawn ABBA.
xm_p   tankp  tankn  tail  vss  sky130_fd_pr__nfet_01v8  w=18  l=0.25  nf=4  ad=2.61  as=3.915  pd=19.16  ps=28.74   ; gm/Id 19 at the typical code
xm_n   tankn  tankp  tail  vss  sky130_fd_pr__nfet_01v8  w=18  l=0.25  nf=4  ad=2.61  as=3.915  pd=19.16  ps=28.74

.ends qlc_negm
