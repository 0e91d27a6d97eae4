* -----------------------------------------------------------------------------
* ring.sp : four-stage differential ring with banded MIM loads
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Band bank on one node
* -----------------------------------------------------------------------------
.subckt ring_bank node b0 b1 b2 b3 vss
* binary 9.9, 19.8, 39.6 and 79.2 fF
xc0   node k0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
xc1   node k1 sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xc2   node k2 sky130_fd_pr__cap_mim_m3_1 w=4.30 l=4.30
xc3   node k3 sky130_fd_pr__cap_mim_m3_1 w=6.14 l=6.14

* width scaled with weight for Ron*C near 7 ps
xm0   k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1   k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm2   k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm3   k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16
.ends ring_bank

* -----------------------------------------------------------------------------
* Delay cell
* -----------------------------------------------------------------------------
.subckt ring_cell inp inn outp outn vtail vdd vss
* low-threshold pair at 2xLmin keeps the tail out of triode at ss
xin1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xin2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* diodes set the low level; the cross pair at 3/8 of them adds gain without latching
xdd1  outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xdd2  outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xld1  outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xld2  outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* twice the v2i reference; wide for a low Vdsat at 0.7 VDD
xtl   tail vtail vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.2 pd=55.9 ps=69.9
.ends ring_cell

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
.subckt ring vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
xs0   n3 p3 p0 n0 vtail vdd vss ring_cell
xs1   p0 n0 p1 n1 vtail vdd vss ring_cell
xs2   p1 n1 p2 n2 vtail vdd vss ring_cell
xs3   p2 n2 p3 n3 vtail vdd vss ring_cell

xbp0  p0 b0 b1 b2 b3 vss ring_bank
xbp1  p1 b0 b1 b2 b3 vss ring_bank
xbp2  p2 b0 b1 b2 b3 vss ring_bank
xbp3  p3 b0 b1 b2 b3 vss ring_bank
xbn0  n0 b0 b1 b2 b3 vss ring_bank
xbn1  n1 b0 b1 b2 b3 vss ring_bank
xbn2  n2 b0 b1 b2 b3 vss ring_bank
xbn3  n3 b0 b1 b2 b3 vss ring_bank

* wire to the phase buffers
cw_p0 p0 vss 4f
cw_p1 p1 vss 4f
cw_p2 p2 vss 4f
cw_p3 p3 vss 4f
cw_n0 n0 vss 4f
cw_n1 n1 vss 4f
cw_n2 n2 vss 4f
cw_n3 n3 vss 4f
.ends ring
