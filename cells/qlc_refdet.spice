* ------------------------------------------------------------------------------
* qlc_refdet.spice      reference-alive detector, no clocked state
* ------------------------------------------------------------------------------

.subckt qlc_refdet refclk enable alive nbias vdd vss

* The pfets are 0.25 um long, because at 0.15 um the kit's pfet leaks about
* 57 nA/um at ff, 1.98 V and 85 C. Speed is not needed here.

* ---------------------------------------------------------------- enable
xm_en_n      enable_b  enable    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_en_p      enable_b  enable    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- high phase
* The NAND holds its output high in filter mode, so a running reference
* draws no supply current then.
xm_nand_na   charge_a  refclk    nand_mid  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26  ps=2.26
xm_nand_nb   nand_mid  enable    vss       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26  ps=2.26
xm_nand_pa   charge_a  refclk    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm_nand_pb   charge_a  enable    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm_fill_a    hold_a    charge_a  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.25  ad=0.435  as=0.435  pd=3.58  ps=3.58   ; refills within 3.2 ns at ss_cold
xm_sink_a    hold_a    nbias     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.12   as=0.12   pd=1.42  ps=1.42   ; 0.36 to 0.50 uA
xc_hold_a    hold_a    vss       sky130_fd_pr__cap_mim_m3_1  w=5  l=5                                                           ; 53 fF, 150 ns to the threshold at tt

* ---------------------------------------------------------------- low phase
xm_gate_b    fill_b    enable_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.25  ad=0.435  as=0.435  pd=3.58  ps=3.58
xm_fill_b    hold_b    refclk    fill_b    vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.25  ad=0.435  as=0.435  pd=3.58  ps=3.58   ; refills within 3.2 ns at ss_cold
xm_sink_b    hold_b    nbias     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.12   as=0.12   pd=1.42  ps=1.42   ; 0.36 to 0.50 uA
xc_hold_b    hold_b    vss       sky130_fd_pr__cap_mim_m3_1  w=5  l=5                                                           ; 53 fF, 150 ns to the threshold at tt

* ---------------------------------------------------------------- level detect
* Long gates, so the slow ramp after a stop draws little through-current.
xm_stale_an  stale_a   hold_a    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_stale_ap  stale_a   hold_a    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58
xm_stale_bn  stale_b   hold_b    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_stale_bp  stale_b   hold_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- output
xm_nor_na    ready     stale_a   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_nor_nb    ready     stale_b   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_nor_nc    ready     enable_b  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_nor_pa    nor_1     stale_a   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.25  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; three in series
xm_nor_pb    nor_2     stale_b   nor_1     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.25  ad=0.58   as=0.58   pd=4.58  ps=4.58
xm_nor_pc    ready     enable_b  nor_2     vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.25  ad=0.58   as=0.58   pd=4.58  ps=4.58
xm_buf_n     ready_b   ready     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42  ps=1.42
xm_buf_p     ready_b   ready     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xm_out_n     alive     ready_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; drives the gating logic
xm_out_p     alive     ready_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.25  ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends qlc_refdet
