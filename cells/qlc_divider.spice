* ------------------------------------------------------------------------------
* qlc_divider.spice      tank clock divided by 16 for calibration
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- limiter stage
* Gain 2.6 to 3.7 a stage at 2.442 GHz. The 0.5 V load drop is what ss at
* 1.62 V leaves above the tail of the next stage.
.subckt qlc_div_stage ip in op on tbias vdd vss
xm_p      on    ip     tail  vss  sky130_fd_pr__nfet_01v8    w=8     l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16  ; 25 uA/um, the most gain per fF
xm_n      op    in     tail  vss  sky130_fd_pr__nfet_01v8    w=8     l=0.15  nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
xr_p      vdd   op     vss        sky130_fd_pr__res_high_po  w=1.41  l=9.5                                               ; 2.5 kohm, 0.5 V at 0.2 mA
xr_n      vdd   on     vss        sky130_fd_pr__res_high_po  w=1.41  l=9.5
xm_t      tail  tbias  vss   vss  sky130_fd_pr__nfet_01v8    w=32    l=0.5   nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9   ; 0.4 mA, four bias units
c_wire_p  op    vss               2f                                                                                     ; estimated wire load
c_wire_n  on    vss               2f                                                                                     ; estimated wire load
.ends qlc_div_stage

* ---------------------------------------------------------------- current-mode latch
* The hold pair is four times the data pair, so a latch whose clock is only
* partly steered (the tank quiet) holds and the pair cannot self-oscillate.
* The loads differ by 2% so that the latch powers up into a known state.
.subckt qlc_div_latch dp dn qp qn ck ckb tbias vdd vss
xm_ck_d   dsrc  ck     tail  vss  sky130_fd_pr__nfet_01v8    w=12    l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  ; steers the tail on a 0.1 V clock
xm_ck_h   hsrc  ckb    tail  vss  sky130_fd_pr__nfet_01v8    w=12    l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74
xm_d_p    qn    dp     dsrc  vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16   ; tracks within half a 2.9 GHz cycle
xm_d_n    qp    dn     dsrc  vss  sky130_fd_pr__nfet_01v8    w=4     l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16
xm_h_p    qn    qp     hsrc  vss  sky130_fd_pr__nfet_01v8    w=16    l=0.15  nf=4  ad=2.32  as=3.48  pd=17.16  ps=25.74  ; four times the data pair
xm_h_n    qp    qn     hsrc  vss  sky130_fd_pr__nfet_01v8    w=16    l=0.15  nf=4  ad=2.32  as=3.48  pd=17.16  ps=25.74
xr_p      vdd   qp     vss        sky130_fd_pr__res_high_po  w=1.41  l=5.43                                              ; 1.53 kohm
xr_n      vdd   qn     vss        sky130_fd_pr__res_high_po  w=1.41  l=5.3                                               ; 1.5 kohm, 0.6 V swing
xm_t      tail  tbias  vss   vss  sky130_fd_pr__nfet_01v8    w=32    l=0.5   nf=8  ad=4.64  as=5.8   pd=34.32  ps=42.9   ; 0.4 mA, four bias units
c_wire_p  qp    vss               2f                                                                                     ; estimated wire load
c_wire_n  qn    vss               2f                                                                                     ; estimated wire load
.ends qlc_div_latch

* ---------------------------------------------------------------- static toggle
* Master-slave flip-flop with its output fed back, so q toggles on each
* rising clk. rst holds q low and the master's output high, so q stays low
* when rst is released at either clock level. It is static, so it keeps its
* state with the clock stopped at any level.
.subckt qlc_div_toggle clk q qd rst run vdd vss
* clock inverse
xm_ckb_n  clkb  clk   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_ckb_p  clkb  clk   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18

* master, open while clk is low
xm_ta_n   qd    clkb  m    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_ta_p   qd    clk   m    vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_na_n1  mb    m     na   vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18  ; two in series
xm_na_n2  na    run   vss  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_na_p1  mb    run   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_na_p2  mb    m     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_fa_n   mf    mb    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; weak keeper
xm_fa_p   mf    mb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xm_tb_n   mf    clk   m    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xm_tb_p   mf    clkb  m    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* slave, open while clk is high
xm_tc_n   mb    clk   s    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_tc_p   mb    clkb  s    vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_ns_n1  q     s     vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15    ad=0.29    as=0.29    pd=2.58  ps=2.58  ; drives the next stage
xm_ns_n2  q     rst   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_ns_p1  ns    rst   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15    ad=1.16    as=1.16    pd=8.58  ps=8.58
xm_ns_p2  q     s     ns   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15    ad=1.16    as=1.16    pd=8.58  ps=8.58
xm_fs_n   qd    q     vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_fs_p   qd    q     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_td_n   qd    clkb  s    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42  ; weak keeper
xm_td_p   qd    clk   s    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15    ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends qlc_div_toggle

* ---------------------------------------------------------------- divider
.subckt qlc_divider inp inn div_clk enable clear nbias vdd vss

* enable
xm_en_n  enable_b  enable  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15    ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_en_p  enable_b  enable  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15    ad=0.377   as=0.377   pd=3.18  ps=3.18

* toggle reset
* The static stages are held at zero while enable is low or clear is high,
* so each test of the tank starts the count from reset.
xm_cl_n   clear_b   clear     vss     vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_cl_p   clear_b   clear     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_rs_n1  toggle_rst  enable  rs_mid  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18  ; two in series
xm_rs_n2  rs_mid    clear_b   vss     vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_rs_p1  toggle_rst  enable  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_rs_p2  toggle_rst  clear_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
xm_rn_n   toggle_run  toggle_rst  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xm_rn_p   toggle_run  toggle_rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18

* bias
* One unit is taken from nbias (70 fF of gate) and scaled up locally. With
* enable low the switch opens and both lines are clamped, so nothing conducts.
xm_unit     unit   nbias     vss   vss  sky130_fd_pr__nfet_01v8  w=8     l=1           ad=2.32    as=2.32    pd=16.58  ps=16.58  ; one 25 uA unit of qlc_bias
xm_unit_sw  pgate  enable    unit  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58
xm_pdiode   pgate  pgate     vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.5         ad=1.16    as=1.16    pd=8.58   ps=8.58   ; 25 uA
xm_poff     pgate  enable    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xm_pmirror  tbias  pgate     vdd   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=4  ad=2.32    as=3.48    pd=17.16  ps=25.74  ; 100 uA into the tail line
xm_ndiode   tbias  tbias     vss   vss  sky130_fd_pr__nfet_01v8  w=8     l=0.5   nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16  ; bias unit of every tail, 100 uA
xm_noff     tbias  enable_b  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* clock bias
* The two clock gates are biased 0.17 V apart, so with the tank quiet the
* master is held open and the slave closed. A latch pair with a balanced or
* weakly steered clock oscillates by itself (up to about 0.12 V at ff 85 C).
xm_pclock  ck_hi   pgate   vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.5     ad=1.16   as=1.16   pd=8.58  ps=8.58  ; 25 uA
xr_delta   ck_hi   ck_lo   vss       sky130_fd_pr__res_high_po  w=0.35  l=6.06                                          ; 7 kohm, the clock offset
xr_base    ck_lo   ck_dio  vss       sky130_fd_pr__res_high_po  w=0.35  l=9.07                                          ; 10 kohm, headroom for the latch tail
xm_cdiode  ck_dio  ck_dio  vss  vss  sky130_fd_pr__nfet_01v8    w=0.5   l=0.15    ad=0.145  as=0.145  pd=1.58  ps=1.58  ; clock device density

* input coupling
* The top plates face the inputs. In filter mode the inputs see the plates in
* series with the first gates.
xc_in_p      inp  g1p       sky130_fd_pr__cap_mim_m3_1  w=4.32  l=4.32   ; 40 fF, five times the gate side
xc_in_n      inn  g1n       sky130_fd_pr__cap_mim_m3_1  w=4.32  l=4.32
xr_in_p      fa   g1p  vss  sky130_fd_pr__res_high_po   w=0.35  l=49.21  ; 50 kohm, 65 MHz corner
xr_in_n      fb   g1n  vss  sky130_fd_pr__res_high_po   w=0.35  l=49.21
c_wire_in_p  inp  vss       1f                                           ; estimated wire load
c_wire_in_n  inn  vss       1f                                           ; estimated wire load
c_plate_p    g1p  vss       2f                                           ; bottom plate
c_plate_n    g1n  vss       2f                                           ; bottom plate

* offset loop
* The three stages are closed from DC to 200 kHz through the bias of their
* gates, so their offset (about 4 mV a pair) cannot saturate the last one.
xr_loop_p  o3n  fa  vss  sky130_fd_pr__res_high_po   w=0.35   l=199.74  ; 200 kohm
xr_loop_n  o3p  fb  vss  sky130_fd_pr__res_high_po   w=0.35   l=199.74
xc_loop    fa   fb       sky130_fd_pr__cap_mim_m3_1  w=31.47  l=31.47   ; 2 pF

* limiter
* Three stages put the latch's clock offset at 10 to 28 mV on the tank, at
* least 6.8 times the tank's and the chain's own rms noise at the clock. A
* longer chain lets the latch toggle on noise alone.
x_l1  g1p  g1n  o1p  o1n  tbias  vdd  vss  qlc_div_stage
x_l2  o1p  o1n  o2p  o2n  tbias  vdd  vss  qlc_div_stage
x_l3  o2p  o2n  o3p  o3n  tbias  vdd  vss  qlc_div_stage

* clock coupling
* The 250 MHz corner keeps the limiter's low-frequency noise off the clock.
xc_ck_p       o3p    ckp       sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51  ; 150 fF
xc_ck_n       o3n    ckn       sky130_fd_pr__cap_mim_m3_1  w=8.51  l=8.51
xr_ck_p       ck_hi  ckp  vss  sky130_fd_pr__res_high_po   w=0.35  l=4     ; 4.4 kohm
xr_ck_n       ck_lo  ckn  vss  sky130_fd_pr__res_high_po   w=0.35  l=4
c_plate_ck_p  ckp    vss       3f                                          ; bottom plate
c_plate_ck_n  ckn    vss       3f                                          ; bottom plate

* current-mode divide by 2
x_master  sn  sp  mp  mn  ckp  ckn  tbias  vdd  vss  qlc_div_latch
x_slave   mp  mn  sp  sn  ckn  ckp  tbias  vdd  vss  qlc_div_latch

* level converter
* Both sides are mirrored onto cvx, which swings from rail to rail. The
* pfets are wide so that the pair keeps its headroom at ss and 1.62 V, and
* 0.4 mA keeps cvx within 0.1 V of both rails at 1.45 GHz over mismatch.
xm_cv_p    cva  sp      tcv  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
xm_cv_n    cvb  sn      tcv  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58   ps=9.16
xm_cv_t    tcv  tbias   vss  vss  sky130_fd_pr__nfet_01v8  w=32    l=0.5   nf=8  ad=4.64    as=5.8     pd=34.32  ps=42.9  ; 0.4 mA, four bias units
xm_cv_da   cva  cva     vdd  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xm_cv_db   cvb  cvb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xm_cv_ma   cvm  cva     vdd  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xm_cv_mb   cvx  cvb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=2  ad=1.16    as=2.32    pd=8.58   ps=17.16
xm_cv_nd   cvm  cvm     vss  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15        ad=0.87    as=0.87    pd=6.58   ps=6.58
xm_cv_nm   cvx  cvm     vss  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15        ad=0.87    as=0.87    pd=6.58   ps=6.58
xm_cv_off  cvx  enable  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42   ps=1.42  ; holds cvx high in filter mode
xm_cv_i_n  ck1  cvx     vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15        ad=0.29    as=0.29    pd=2.58   ps=2.58
xm_cv_i_p  ck1  cvx     vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15        ad=0.58    as=0.58    pd=4.58   ps=4.58

* static stages
x_t1  ck1  q1  qd1  toggle_rst  toggle_run  vdd  vss  qlc_div_toggle
x_t2  q1   q2  qd2  toggle_rst  toggle_run  vdd  vss  qlc_div_toggle
x_t3  q2   q3  qd3  toggle_rst  toggle_run  vdd  vss  qlc_div_toggle

* output, low in filter mode
xm_o_n1  div_clk  qd3       vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 20 fF in 0.1 ns
xm_o_n2  div_clk  enable_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15    ad=0.29  as=0.29  pd=2.58  ps=2.58
xm_o_p1  on       enable_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15    ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_o_p2  div_clk  qd3       on   vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15    ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends qlc_divider
