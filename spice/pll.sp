* -----------------------------------------------------------------------------
* pll.sp : charge-pump loop, ring, phase buffers and divider
* -----------------------------------------------------------------------------
.subckt pll ref en hold sel0 sel1 isel0 isel1 b0 b1 b2 b3 m0 m1 rst_n fast ibias
+ wide wide_fb fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* -----------------------------------------------------------------------------
* Phase detector, pump, filter and hold source
* -----------------------------------------------------------------------------
xpfd   ref fb en up upb dn dnb wide wide_fb vdd vss           pfd
xcp    up upb dn dnb isel0 isel1 vctrl vdd vss                cp
xlpf   vctrl vzero vss                                        lpf
xhold  hold sel0 sel1 vctrl vzero vdd vss                     vhold

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd vss                         v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss      ring

* -----------------------------------------------------------------------------
* Phase buffers, 45 degrees apart, and their shared bias
* -----------------------------------------------------------------------------
xbias  vbn vdd vss  phase_bias
xbuf0  p0 n0 ph0 vbn vdd vss  phase_buffer
xbuf1  p1 n1 ph1 vbn vdd vss  phase_buffer
xbuf2  p2 n2 ph2 vbn vdd vss  phase_buffer
xbuf3  p3 n3 ph3 vbn vdd vss  phase_buffer
xbuf4  n0 p0 ph4 vbn vdd vss  phase_buffer
xbuf5  n1 p1 ph5 vbn vdd vss  phase_buffer
xbuf6  n2 p2 ph6 vbn vdd vss  phase_buffer
xbuf7  n3 p3 ph7 vbn vdd vss  phase_buffer

* -----------------------------------------------------------------------------
* Feedback divider on ph0, equal dummy loads on the other phases
* -----------------------------------------------------------------------------
xdiv2  ph0 half vdd vss                                       div2
xdiv58 half m0 m1 rst_n fb vdd vss                            div58
xdum1  ph1 vdd vss                                            div2_dummy
xdum2  ph2 vdd vss                                            div2_dummy
xdum3  ph3 vdd vss                                            div2_dummy
xdum4  ph4 vdd vss                                            div2_dummy
xdum5  ph5 vdd vss                                            div2_dummy
xdum6  ph6 vdd vss                                            div2_dummy
xdum7  ph7 vdd vss                                            div2_dummy

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
cw_vctrl  vctrl  vss  20f
cw_vzero  vzero  vss  20f
cw_vtail  vtail  vss  30f
cw_up     up     vss  5f
cw_upb    upb    vss  5f
cw_dn     dn     vss  5f
cw_dnb    dnb    vss  5f
cw_half   half   vss  5f
cw_fb     fb     vss  10f
.ends pll
