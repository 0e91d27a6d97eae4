* -----------------------------------------------------------------------------
* phase_buffer.sp : ring phase to CMOS with matched input pair
* -----------------------------------------------------------------------------
.subckt phase_buffer inp inn out vdd vss

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* 1.8 um2 each for 3 mV of offset, about 1 ps on the ring's slope
xm1   o1n  inp  s1   vss  sky130_fd_pr__nfet_01v8  w=6    l=0.3   nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xm2   o1p  inn  s1   vss  sky130_fd_pr__nfet_01v8  w=6    l=0.3   nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* 11 kOhm of wide poly for 0.3 % match, since a load mismatch moves the crossing
xr1   vdd  o1n  vss  sky130_fd_pr__res_high_po_1p41  l=47.4
xr2   vdd  o1p  vss  sky130_fd_pr__res_high_po_1p41  l=47.4

* The tail gate senses the output common mode, which settles at one tail Vgs, where the
* tail carries 2(VDD-vcm)/R. The tail is sized to put that level on the threshold of the
* inverters below, within 30 mV at tt, ss and ff. At ss, -40 C and 1.71 V the threshold
* falls 127 mV below it and the duty reads 53.9 % (design notes, 7.5).
xrc1  o1n  cm   vss  sky130_fd_pr__res_high_po_0p35  l=49
xrc2  o1p  cm   vss  sky130_fd_pr__res_high_po_0p35  l=49
* long for output resistance
xt    s1   cm   vss  vss  sky130_fd_pr__nfet_01v8  w=11   l=0.5   nf=2  ad=1.6   as=3.19  pd=11.58 ps=23.16

cw_o1p  o1p  vss  1f
cw_o1n  o1n  vss  1f

* -----------------------------------------------------------------------------
* Pseudo-differential inverters with a latch
* -----------------------------------------------------------------------------
* The latch makes each edge the mean of both paths, so even-order shape and common-mode
* offset of the pair output cancel in the duty cycle.
* 2xLmin NMOS for 4 mV of threshold match at the same trip point
xn2p  za   o1p  vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.3   nf=1  ad=1.02  as=1.02  pd=7.58  ps=7.58
xp2p  za   o1p  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2n  zb   o1n  vss  vss  sky130_fd_pr__nfet_01v8  w=3.5  l=0.3   nf=1  ad=1.02  as=1.02  pd=7.58  ps=7.58
xp2n  zb   o1n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* 2xLmin NMOS keeps the latch weak and its mismatch low
xnxa  za   zb   vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.3   nf=1  ad=0.49  as=0.49  pd=3.94  ps=3.94
xpxa  za   zb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  nf=1  ad=0.49  as=0.49  pd=3.94  ps=3.94
xnxb  zb   za   vss  vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.3   nf=1  ad=0.49  as=0.49  pd=3.94  ps=3.94
xpxb  zb   za   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  nf=1  ad=0.49  as=0.49  pd=3.94  ps=3.94

cw_za   za   vss  0.5f
cw_zb   zb   vss  0.5f

* -----------------------------------------------------------------------------
* Output driver
* -----------------------------------------------------------------------------
* NMOS at half the PMOS centres the duty cycle on the ring into the real load
xn3   out  za   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xp3   out  za   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* gate-only copy of the driver input keeps the latch sides equally loaded
xn3d  vss  zb   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xp3d  vdd  zb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends phase_buffer
