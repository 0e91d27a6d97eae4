* -----------------------------------------------------------------------------
* skew_detect.sp : rising-edge window detectors for the deskew
* -----------------------------------------------------------------------------
.subckt skew_detect ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7 vdd vss

* -----------------------------------------------------------------------------
* Shared foot of the start inverters
* -----------------------------------------------------------------------------
* One footer serves the eight start inverters, which fall one at a time. It is wide because its
* bounce lifts the inverters that are low and so weakens their windows' pull-up. skew_en low opens
* it and the PMOS holds the foot at VDD, so an idle inverter whose phase is high has VDD on both
* sides of its NMOS.
xfoot  foot       skew_en   vss        vss  sky130_fd_pr__nfet_01v8  w=30    l=0.15  nf=6  ad=4.35 as=5.8 pd=31.74  ps=42.32
xfooth foot       skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Start inverters, startb_k = not ph_k while skew_en is high
* -----------------------------------------------------------------------------
* The NMOS's threshold mismatch against ph_k's edge is a direct term of the width's sigma, so it
* is 1.5 um, in two fingers to halve its drain on startb_k. The PMOS restores startb_k half a
* period before the next start and needs no strength. The enable PMOS holds startb_k at VDD
* when idle, which holds the window low.
xsn0   startb0    ph0       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp0   startb0    ph0       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse0   startb0    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn1   startb1    ph1       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp1   startb1    ph1       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse1   startb1    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn2   startb2    ph2       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp2   startb2    ph2       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse2   startb2    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn3   startb3    ph3       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp3   startb3    ph3       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse3   startb3    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn4   startb4    ph4       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp4   startb4    ph4       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse4   startb4    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn5   startb5    ph5       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp5   startb5    ph5       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse5   startb5    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn6   startb6    ph6       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp6   startb6    ph6       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse6   startb6    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsn7   startb7    ph7       foot       vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=2  ad=0.2175 as=0.435 pd=2.08  ps=4.16
xsp7   startb7    ph7       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xse7   startb7    skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Window gates, w_k = not (startb_k or ph_k+1)
* -----------------------------------------------------------------------------
* The NMOS on ph_k+1 ends the window in one stage, 2 um for its threshold match. The NMOS on
* startb_k holds the window low from ph_k+1's fall to the next start; at 0.84 um its low level is
* close to the end NMOS's, so the phases' duty, which sets how long each one holds, hardly
* moves the mean. In the pull-up, ph_k+1's PMOS sits at the rail, so the stack's middle is at
* VDD when a window starts. Its 8 um load the phase rather than this supply and set how fast
* the output settles within the window, which sets the gain and its linearity. startb_k's
* 3.5 um PMOS is the largest load on startb_k. skew_en low holds the middle at VDD.
xen0   w0         ph1       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn0   w0         startb0   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp0   stack0     ph1       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp0   w0         startb0   stack0     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp0   stack0     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen1   w1         ph2       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn1   w1         startb1   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp1   stack1     ph2       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp1   w1         startb1   stack1     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp1   stack1     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen2   w2         ph3       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn2   w2         startb2   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp2   stack2     ph3       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp2   w2         startb2   stack2     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp2   stack2     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen3   w3         ph4       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn3   w3         startb3   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp3   stack3     ph4       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp3   w3         startb3   stack3     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp3   stack3     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen4   w4         ph5       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn4   w4         startb4   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp4   stack4     ph5       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp4   w4         startb4   stack4     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp4   stack4     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen5   w5         ph6       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn5   w5         startb5   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp5   stack5     ph6       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp5   w5         startb5   stack5     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp5   stack5     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen6   w6         ph7       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn6   w6         startb6   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp6   stack6     ph7       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp6   w6         startb6   stack6     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp6   stack6     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xen7   w7         ph0       vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=2  ad=0.29 as=0.58 pd=2.58  ps=5.16
xhn7   w7         startb7   vss        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtp7   stack7     ph0       vdd        vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1  ad=2.32 as=2.32 pd=16.58  ps=16.58
xbp7   w7         startb7   stack7     vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=2  ad=0.5075 as=1.015 pd=4.08  ps=8.16
xkp7   stack7     skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* The window taps and the heads of the mean's strings are placed beside the outputs, as the phase
* taps are beside their phases, so an output carries a short run and the run to the monitor is
* on the taps' far ends.
cw_w0       w0       vss  3f
cw_w1       w1       vss  3f
cw_w2       w2       vss  3f
cw_w3       w3       vss  3f
cw_w4       w4       vss  3f
cw_w5       w5       vss  3f
cw_w6       w6       vss  3f
cw_w7       w7       vss  3f
cw_startb0  startb0  vss  0.5f
cw_startb1  startb1  vss  0.5f
cw_startb2  startb2  vss  0.5f
cw_startb3  startb3  vss  0.5f
cw_startb4  startb4  vss  0.5f
cw_startb5  startb5  vss  0.5f
cw_startb6  startb6  vss  0.5f
cw_startb7  startb7  vss  0.5f
cw_foot     foot     vss  2f
.ends skew_detect
