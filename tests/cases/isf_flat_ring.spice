* -----------------------------------------------------------------------------
* isf_flat_ring.spice : made-up flat ring for the device classification tests
* -----------------------------------------------------------------------------
.subckt ring vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss
X0 xs0_tail vtail vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5
X1 vss vtail xs0_tail vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5
X2 xs0_tail p3 p0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X3 n0 n3 xs0_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X4 vdd p0 p0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X5 n0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X6 p0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.81 pd=6.18 as=0.81 ps=6.18 w=2.8 l=0.35
X7 vdd p0 n0 vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.81 pd=6.18 as=0.81 ps=6.18 w=2.8 l=0.35
X8 xbp0_k0 b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 p0 b0 xbp0_k0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X10 xbp0_k0 p0 sky130_fd_pr__cap_mim_m3_1 l=3.06 w=3.06
X11 vss b1 xbn0_k1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X12 xbn0_k1 b1 n0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X13 xbn0_k1 n0 sky130_fd_pr__cap_mim_m3_1 l=4.37 w=4.37
X14 xs1_tail vtail vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5
X15 n1 p0 xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X16 vdd p1 p1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X17 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.81 pd=6.18 as=0.81 ps=6.18 w=2.8 l=0.35
X18 vss b3 xbp1_k3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X19 vss vtail xs2_tail vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5
X20 xs2_tail n1 p2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X21 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X22 vdd n2 p2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.81 pd=6.18 as=0.81 ps=6.18 w=2.8 l=0.35
X23 xs3_tail vtail vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.5
X24 n3 p2 xs3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X25 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.35
X26 p3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.81 pd=6.18 as=0.81 ps=6.18 w=2.8 l=0.35
Cw0 p0 vss 9.1e-15
Cw1 xs0_tail vss 2e-15
.ends ring
