* -----------------------------------------------------------------------------
* mon_window.sp : window taps and the mean's eight equal resistors
* -----------------------------------------------------------------------------
.subckt mon_window w0 w1 w2 w3 w4 w5 w6 w7 wmon0 wmon1 wmon2 wmon3 wmon4 wmon5 wmon6 wmon7
+ mean vdd vss

* -----------------------------------------------------------------------------
* Window taps into the window mux
* -----------------------------------------------------------------------------
* The phase tap's 40 kOhm, so that filter A keeps the time constants of the duty path.
xtap0   w0  wmon0  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap1   w1  wmon1  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap2   w2  wmon2  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap3   w3  wmon3  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap4   w4  wmon4  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap5   w5  wmon5  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap6   w6  wmon6  vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xtap7   w7  wmon7  vss  sky130_fd_pr__res_high_po_0p35 l=36.4

* -----------------------------------------------------------------------------
* Mean: eight resistors into filter B
* -----------------------------------------------------------------------------
* Each is eight tap units in series, heads included, so the eight in parallel are one tap, and
* the gate below copies the mux's selected gate at the same level. Filter B then sees the
* source resistance of filter A at every corner, and the dividers load both alike.
xmean0_0  w0     m0_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_1  m0_1   m0_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_2  m0_2   m0_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_3  m0_3   m0_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_4  m0_4   m0_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_5  m0_5   m0_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_6  m0_6   m0_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean0_7  m0_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_0  w1     m1_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_1  m1_1   m1_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_2  m1_2   m1_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_3  m1_3   m1_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_4  m1_4   m1_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_5  m1_5   m1_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_6  m1_6   m1_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean1_7  m1_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_0  w2     m2_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_1  m2_1   m2_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_2  m2_2   m2_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_3  m2_3   m2_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_4  m2_4   m2_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_5  m2_5   m2_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_6  m2_6   m2_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean2_7  m2_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_0  w3     m3_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_1  m3_1   m3_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_2  m3_2   m3_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_3  m3_3   m3_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_4  m3_4   m3_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_5  m3_5   m3_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_6  m3_6   m3_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean3_7  m3_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_0  w4     m4_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_1  m4_1   m4_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_2  m4_2   m4_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_3  m4_3   m4_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_4  m4_4   m4_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_5  m4_5   m4_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_6  m4_6   m4_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean4_7  m4_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_0  w5     m5_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_1  m5_1   m5_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_2  m5_2   m5_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_3  m5_3   m5_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_4  m5_4   m5_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_5  m5_5   m5_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_6  m5_6   m5_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean5_7  m5_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_0  w6     m6_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_1  m6_1   m6_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_2  m6_2   m6_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_3  m6_3   m6_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_4  m6_4   m6_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_5  m6_5   m6_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_6  m6_6   m6_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean6_7  m6_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_0  w7     m7_1   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_1  m7_1   m7_2   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_2  m7_2   m7_3   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_3  m7_3   m7_4   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_4  m7_4   m7_5   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_5  m7_5   m7_6   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_6  m7_6   m7_7   vss  sky130_fd_pr__res_high_po_0p35 l=36.4
xmean7_7  m7_7   sum    vss  sky130_fd_pr__res_high_po_0p35 l=36.4

* the mux's gate, held on
xgaten  sum  vdd  mean  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xgatep  sum  vss  mean  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* as on the phase taps' far ends; the sum node is one short bus
cw_wmon0  wmon0  vss  10f
cw_wmon1  wmon1  vss  10f
cw_wmon2  wmon2  vss  10f
cw_wmon3  wmon3  vss  10f
cw_wmon4  wmon4  vss  10f
cw_wmon5  wmon5  vss  10f
cw_wmon6  wmon6  vss  10f
cw_wmon7  wmon7  vss  10f
cw_sum    sum    vss  10f
.ends mon_window
