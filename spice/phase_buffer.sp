* -----------------------------------------------------------------------------
* phase_buffer.sp : ring phase to CMOS with matched input pair
* -----------------------------------------------------------------------------
.subckt phase_buffer inp inn out vbn vdd vss

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* 1.8 um2 each for 3 mV of offset, about 1.5 ps on the ring's slope; the ring's band 0 at ss
* has no margin for more gate
xm1   o1n  inp  s1   vss  sky130_fd_pr__nfet_01v8  w=6    l=0.3   nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xm2   o1p  inn  s1   vss  sky130_fd_pr__nfet_01v8  w=6    l=0.3   nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* 11 kOhm of wide poly for 0.3 % match, since a load mismatch moves the crossing
xr1   vdd  o1n  vss  sky130_fd_pr__res_high_po_1p41  l=49
xr2   vdd  o1p  vss  sky130_fd_pr__res_high_po_1p41  l=49

* Common-mode loop. The tail gate senses the output common mode through xrc1 and xrc2, less
* the drop of the sink current from vbn across them, so the common mode settles where
* phase_bias puts its replica, on the inverters' threshold. Local sensing keeps a tail's own
* mismatch at about its Vth in the common mode; a shared gate would scale it by gm*R/2.
xrc1  o1n  cm   vss  sky130_fd_pr__res_high_po_0p35  l=196
xrc2  o1p  cm   vss  sky130_fd_pr__res_high_po_0p35  l=196
* Low threshold and wide: at ss and -40 C the tail has only about 0.1 V across it, and its gate
* must still sit below the threshold with no sink current.
xt    s1   cm   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=27.5 l=0.5   nf=5  ad=4.79  as=4.79  pd=34.74 ps=34.74
* Degenerated sink for match at 1 to 3 uA. The resistor also caps its current below what
* would cut the tail off, where the sink alone would hold the loop.
xls   cm   vbn  ls   vss  sky130_fd_pr__nfet_01v8  w=12   l=4     nf=2  ad=1.74  as=3.48  pd=12.58 ps=25.16
xrl   ls   vss  vss  sky130_fd_pr__res_high_po_0p35  l=98

cw_o1p  o1p  vss  1f
cw_o1n  o1n  vss  1f

* -----------------------------------------------------------------------------
* Pseudo-differential inverters with a latch
* -----------------------------------------------------------------------------
* Each output edge is timed by one inverter: the rise by xn2p and the fall by xp2p. The weak
* latch only squares the edges, so the pair's common mode must sit on the threshold.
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
* NMOS at half the PMOS centres the duty cycle into the real load. The fan-out into the trim's
* input stays near 6, since at 3 the driver and its dummy draw about 40 uW more a buffer.
xn3   out  za   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xp3   out  za   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* gate-only copy of the driver input keeps the latch sides equally loaded
xn3d  vss  zb   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xp3d  vdd  zb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends phase_buffer
