* ------------------------------------------------------------------------------
* qlc_filter.spice      Q-enhanced LC bandpass filter, top level
* ------------------------------------------------------------------------------

.subckt qlc_filter vdd vss inp inn outp outn iref fcode0 fcode1 fcode2 fcode3 fcode4
+ qcode0 qcode1 qcode2 qcode3 en_fine en_ext en_strong kick en_div div_clear div_clk refclk cal ref_alive

xcore  inp  inn  tankp  tankn  fcode0  fcode1  fcode2  fcode3  fcode4
+      qcode0  qcode1  qcode2  qcode3  vcm  nbias  ncas  vdd  vss  tail  qlc_core
xind   tankp  tankn  vdd  vss  qlc_inductor
xbias  iref  nbias  ncas  vcm  vdd  vss  qlc_bias
xbufp  tankp  outp  nbias  ncas  vdd  vss  qlc_buffer
xbufn  tankn  outn  nbias  ncas  vdd  vss  qlc_buffer

* ---------------------------------------------------------------- calibration
xcal_tail  tail  en_fine  en_ext  en_strong  nbias  ncas  vss  qlc_cal_tail
xkick      kick  tankp  tankn  vdd  vss  qlc_kick
xdivider   outp  outn  div_clk  en_div  div_clear  nbias  vdd  vss  qlc_divider
xrefdet    refclk  cal  ref_alive  nbias  vdd  vss  qlc_refdet

.ends qlc_filter
