* -----------------------------------------------------------------------------
* ring.sp : four-stage differential ring with banded MIM loads
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Band bank on one node
* -----------------------------------------------------------------------------
.subckt ring_bank node b0 b1 b2 b3 vdd vss
* 18.0, 33.5, 64.9 and 128 fF drawn, about 80 % of the first cut's bank. An open unit keeps about
* 2.5 fF through its off switch, so the areas are sized to step evenly at low capacitance (ff and
* crossing C), where binary areas made codes 3 to 4 and 7 to 8 the coarsest. The sum holds band 15
* at mid-rail near 480 MHz at ff and no more, so the bands stay as fine as the range allows.
* Top plates on the switch side. The bottom plate's capacitance to the substrate then loads the
* node in every band, and the switch side, in series with each open unit, carries little wire.
xc0   k0 node sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xc1   k1 node sky130_fd_pr__cap_mim_m3_1 w=4.095 l=4.095
xc2   k2 node sky130_fd_pr__cap_mim_m3_1 w=5.695 l=5.695
xc3   k3 node sky130_fd_pr__cap_mim_m3_1 w=7.985 l=7.985

* width scaled with weight for Ron*C under 25 ps at ss, so the smallest unit still counts in full
xm0   k0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xm1   k1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xm2   k2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16
xm3   k3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=4 ad=1.16  as=1.74  pd=9.16 ps=13.7

* Each off plate is held at its own node's DC level, far above ground, so no kick can turn its
* switch on. A keeper to a rail would need many times the unit's reactance, which no small device
* gives without loading the node through its channel; tied to the node, the unit carries no signal
* charge and a small keeper does.
* smallest low-threshold device, about 26 kOhm, settles the largest unit in 4 ns
xk0   node b0 k0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk1   node b1 k1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2   node b2 k2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk3   node b3 k3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_bank

* -----------------------------------------------------------------------------
* Delay cell
* -----------------------------------------------------------------------------
.subckt ring_cell inp inn outp outn vtail vdd vss
* Minimum length, although flicker would favour 2xLmin: at ss the lower Vgs keeps the tail out of
* triode, and the smaller gate lightens the stage before. A longer pair puts band 0 at ss below
* the 824 MHz that band search needs at mid-rail.
xin1  outn inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xin2  outp inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* wide diodes hold the low level up for tail headroom at ss and the swing near 0.5 V
* The loads keep the low-threshold minimum of 0.35 um, since a longer load costs band 0 its reach
* at ss.
xdd1  outn outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xdd2  outp outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* cross pair at 0.23 of the diodes adds gain without latching
xld1  outn outp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xld2  outp outn vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18

* twice the v2i reference, and its gates are the bias filter's capacitor; 0.5 um, over three times
* the minimum, matches the v2i's mirror and lowers the tail's flicker
xtl   tail vtail vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=16 ad=16.2 as=18.3 pd=117 ps=133
.ends ring_cell

* -----------------------------------------------------------------------------
* Ring
* -----------------------------------------------------------------------------
.subckt ring vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
xs0   n3 p3 p0 n0 vtail vdd vss ring_cell
xs1   p0 n0 p1 n1 vtail vdd vss ring_cell
xs2   p1 n1 p2 n2 vtail vdd vss ring_cell
xs3   p2 n2 p3 n3 vtail vdd vss ring_cell

xbp0  p0 b0 b1 b2 b3 vdd vss ring_bank
xbp1  p1 b0 b1 b2 b3 vdd vss ring_bank
xbp2  p2 b0 b1 b2 b3 vdd vss ring_bank
xbp3  p3 b0 b1 b2 b3 vdd vss ring_bank
xbn0  n0 b0 b1 b2 b3 vdd vss ring_bank
xbn1  n1 b0 b1 b2 b3 vdd vss ring_bank
xbn2  n2 b0 b1 b2 b3 vdd vss ring_bank
xbn3  n3 b0 b1 b2 b3 vdd vss ring_bank

.ends ring
