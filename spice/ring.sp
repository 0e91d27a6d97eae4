* -----------------------------------------------------------------------------
* ring.sp : four-stage differential ring with banded MIM loads
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Band bank on one node
* -----------------------------------------------------------------------------
.subckt ring_bank node b0 b1 b2 b3 vss
* binary 15.8, 31.4, 63.2 and 126 fF, so band 15 at mid-rail stays under 485 MHz at ff
xc0   node k0 sky130_fd_pr__cap_mim_m3_1 w=2.66 l=2.66
xc1   node k1 sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81
xc2   node k2 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47
xc3   node k3 sky130_fd_pr__cap_mim_m3_1 w=7.80 l=7.80

* width scaled with weight for Ron*C near 13 ps, small for little off-state load on band 0
xm0   k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1   k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm2   k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm3   k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16
.ends ring_bank

* -----------------------------------------------------------------------------
* Delay cell
* -----------------------------------------------------------------------------
.subckt ring_cell inp inn outp outn vtail vdd vss
* low-threshold pair at 2xLmin for flicker, sized for the least load on the stage before
xin1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xin2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* wide diodes hold the low level up for tail headroom at ss and the swing near 0.5 V
xdd1  outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xdd2  outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* cross pair at 0.23 of the diodes adds gain without latching
xld1  outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xld2  outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18

* twice the v2i reference, and its gates are the bias filter's capacitor
xtl   tail vtail vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102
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
