* ------------------------------------------------------------------------------
* qlc_buffer.spice      source-follower output buffer
* ------------------------------------------------------------------------------

.subckt qlc_buffer in out nbias ncas vdd vss

* ---------------------------------------------------------------- follower
* Minimum length gives the most gm per fF of gate. At 40 um the gain into the
* mixer is within 3% of what 100 um reaches on 0.75 mA, while the input
* capacitance and the negative input conductance grow with width.
XMfollow  vdd   in     out   vss  sky130_fd_pr__nfet_01v8  w=40   l=0.15  nf=8
+         ad=7.25   as=5.80   pd=52.90   ps=42.32

* ---------------------------------------------------------------- current sink
* 30 units of the qlc_bias reference (25 uA each), one finger per unit device
XMcascode out   ncas   tail  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.5   nf=30
+         ad=17.40  as=18.56  pd=128.70  ps=137.28
XMsink    tail  nbias  vss   vss  sky130_fd_pr__nfet_01v8  w=240  l=1     nf=30
+         ad=34.80  as=37.12  pd=248.70  ps=265.28

* ---------------------------------------------------------------- wire loads
Cwire_in   in   vss  3f    $ estimated wire load
Cwire_out  out  vss  5f    $ estimated wire load

.ends qlc_buffer
