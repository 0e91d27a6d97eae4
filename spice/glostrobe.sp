* -----------------------------------------------------------------------------
* glostrobe.sp : clock IP top with phase loads and the monitor
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Phase outputs: trims, retiming flops, monitor taps and the skew detector
* -----------------------------------------------------------------------------
* One phase's monitor tap and wires; the mon port is the tap's far end, which the monitor's mux
* takes. A tap keeps the mux's load off its phase.
.subckt phase_tap ph mon vss
* 40 kOhm at tt. The selected tap's far end sits near mid-rail at 800 MHz, so the tap is a
* resistor to mid-rail on its phase; at 10 kOhm it moved that phase 8.5 ps.
xrm ph mon vss sky130_fd_pr__res_high_po_0p35 l=36.4
* wire estimates on the tap's far end and on the phase
cw_mon mon vss 10f
cw_ph  ph  vss 15f
.ends phase_tap

* The buffers' outputs pb0 to pb7 pass their trims to become the phases ph0 to ph7, which every
* phase load takes; t<k>0 to t<k>5 are ph<k>'s code, t<k>0 the LSB.
.subckt phase_outputs pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 dq q0 q1 q2 q3 q4 q5 q6 q7
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7
+ t00 t01 t02 t03 t04 t05
+ t10 t11 t12 t13 t14 t15
+ t20 t21 t22 t23 t24 t25
+ t30 t31 t32 t33 t34 t35
+ t40 t41 t42 t43 t44 t45
+ t50 t51 t52 t53 t54 t55
+ t60 t61 t62 t63 t64 t65
+ t70 t71 t72 t73 t74 t75
+ vdd vss

* one trim after each buffer; the divider taps pb0 before its trim, so no code moves a feedback edge
xtrim0 pb0 ph0 t00 t01 t02 t03 t04 t05 vdd vss  phase_trim
xtrim1 pb1 ph1 t10 t11 t12 t13 t14 t15 vdd vss  phase_trim
xtrim2 pb2 ph2 t20 t21 t22 t23 t24 t25 vdd vss  phase_trim
xtrim3 pb3 ph3 t30 t31 t32 t33 t34 t35 vdd vss  phase_trim
xtrim4 pb4 ph4 t40 t41 t42 t43 t44 t45 vdd vss  phase_trim
xtrim5 pb5 ph5 t50 t51 t52 t53 t54 t55 vdd vss  phase_trim
xtrim6 pb6 ph6 t60 t61 t62 t63 t64 t65 vdd vss  phase_trim
xtrim7 pb7 ph7 t70 t71 t72 t73 t74 t75 vdd vss  phase_trim

* retiming flops, one per phase
xq0 ph0 dq vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xq1 ph1 dq vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xq2 ph2 dq vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xq3 ph3 dq vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xq4 ph4 dq vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xq5 ph5 dq vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xq6 ph6 dq vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xq7 ph7 dq vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1

* monitor taps and wires, one per phase
xt0 ph0 mon0 vss phase_tap
xt1 ph1 mon1 vss phase_tap
xt2 ph2 mon2 vss phase_tap
xt3 ph3 mon3 vss phase_tap
xt4 ph4 mon4 vss phase_tap
xt5 ph5 mon5 vss phase_tap
xt6 ph6 mon6 vss phase_tap
xt7 ph7 mon7 vss phase_tap
* rising-edge window detectors, idle outside skew mode; each phase drives one start and one end input
xskew ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7 vdd vss  skew_detect
.ends phase_outputs

* -----------------------------------------------------------------------------
* Duty-cycle monitor
* -----------------------------------------------------------------------------
* Duty mode: the phase mux takes phase k's tap into filter A, compared with the ladder's tap.
* Skew mode: the window mux takes window k's tap into filter A, filter B takes the mean of all
* eight windows, both pass the dividers, the chopper can swap them, and the ladder is down with
* the divided mean on its tap. The blocks that every part keeps come first (monitor.py, PARTS).
.subckt monitor mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5
+ msel6 msel7 c0 c1 c2 c3 c4 mon_en cmp_clk cmp w0 w1 w2 w3 w4 w5 w6 w7 skew_en chop vdd vss

xmux        mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 psel0 psel1 psel2 psel3 psel4 psel5 psel6 psel7
+           mux_out vdd vss  mon_mux
xfilter     mux_out filt vss  mon_filter
xselect     msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 skew_en psel0 psel1 psel2 psel3 psel4
+           psel5 psel6 psel7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 vdd vss  mon_select
xwindowmux  wmon0 wmon1 wmon2 wmon3 wmon4 wmon5 wmon6 wmon7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5
+           wsel6 wsel7 mux_out vdd vss  mon_mux
xwindow     w0 w1 w2 w3 w4 w5 w6 w7 wmon0 wmon1 wmon2 wmon3 wmon4 wmon5 wmon6 wmon7 mean vdd vss
+           mon_window
xmean       mean filt_mean vss  mon_filter
xchop       filt filt_mean tap skew_en chop inp inn div_mean vdd vss  mon_chop
xcomparator inp inn cmp_clk mon_en cmp vdd vss  comparator
xladder     c0 c1 c2 c3 c4 mon_en skew_en div_mean tap vdd vss  ladder

* wires between the blocks
cw_filt  filt  vss  5f
cw_tap   tap   vss  5f
.ends monitor

* -----------------------------------------------------------------------------
* Top
* -----------------------------------------------------------------------------
.subckt glostrobe ref_clk en hold sel0 sel1 isel0 isel1 b0 b1 b2 b3 m0 m1 rst_n fast ibias dq
+ wide wide_fb fb q0 q1 q2 q3 q4 q5 q6 q7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 c0 c1 c2 c3 c4 mon_en cmp_clk cmp skew_en chop
+ t00 t01 t02 t03 t04 t05
+ t10 t11 t12 t13 t14 t15
+ t20 t21 t22 t23 t24 t25
+ t30 t31 t32 t33 t34 t35
+ t40 t41 t42 t43 t44 t45
+ t50 t51 t52 t53 t54 t55
+ t60 t61 t62 t63 t64 t65
+ t70 t71 t72 t73 t74 t75
+ vdd vss

xpll ref_clk en hold sel0 sel1 isel0 isel1 b0 b1 b2 b3 m0 m1 rst_n fast ibias
+    wide wide_fb fb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd vss pll

xout pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 dq q0 q1 q2 q3 q4 q5 q6 q7
+    mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7
+    t00 t01 t02 t03 t04 t05
+    t10 t11 t12 t13 t14 t15
+    t20 t21 t22 t23 t24 t25
+    t30 t31 t32 t33 t34 t35
+    t40 t41 t42 t43 t44 t45
+    t50 t51 t52 t53 t54 t55
+    t60 t61 t62 t63 t64 t65
+    t70 t71 t72 t73 t74 t75
+    vdd vss phase_outputs

xmon mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7
+    c0 c1 c2 c3 c4 mon_en cmp_clk cmp w0 w1 w2 w3 w4 w5 w6 w7 skew_en chop vdd vss monitor
.ends glostrobe
