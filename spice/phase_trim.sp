* -----------------------------------------------------------------------------
* phase_trim.sp : 6-bit capacitive delay trim for one phase
* -----------------------------------------------------------------------------
.subckt phase_trim in out t0 t1 t2 t3 t4 t5 vdd vss

* -----------------------------------------------------------------------------
* Delay stages
* -----------------------------------------------------------------------------
* 1.2 um2 of input gate, a third of the first cut's, so the buffer's edge stays fast.
* Pull-up and pull-down are matched so that the bank moves both edges of x alike.
xna     x      in     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.2   nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16
xpa     x      in     vdd    vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  nf=2  ad=0.725 as=1.45  pd=5.58  ps=11.2

* The output is twice the size the loads alone need. With a slower edge each skew detector's
* threshold mismatch showed in its window and took the deskew past its limit. 2xLmin NMOS for
* threshold match on the slow x.
xno     out    x      vss    vss  sky130_fd_pr__nfet_01v8  w=3     l=0.3   nf=2  ad=0.435 as=0.87  pd=3.58  ps=7.16
xpo     out    x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.15  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.2

cw_x    x      vss    0.5f

* -----------------------------------------------------------------------------
* Bank on x
* -----------------------------------------------------------------------------
* Every bit is a pair of MOS capacitors with the gate on x. The PMOS has its source and
* drain on the code line, so it inverts while x is below VDD less its threshold when the
* bit is set. The NMOS has its channel grounded through a switch gated by the code line,
* so it inverts while x is above its threshold when the bit is set. Together they load
* the low and the high half of the swing, which keeps the rising and the falling edge's
* steps equal at every corner.
* The code lines carry the PMOS channel charge on each edge, net zero over a cycle.
* Weights are set by gate length, which the delay follows a little faster than
* linearly, so the lengths sit slightly under binary.
xcp0    t0     x      t0     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.204 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xcn0    s0     x      s0     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.204 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xsw0    s0     t0     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

xcp1    t1     x      t1     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.392 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xcn1    s1     x      s1     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.392 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xsw1    s1     t1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

xcp2    t2     x      t2     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.747 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xcn2    s2     x      s2     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.747 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xsw2    s2     t2     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

* upper bits in 0.42 um fingers, switches scaled with their group to keep its RC short
xcp3    t3     x      t3     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.731 nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xcn3    s3     x      s3     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.731 nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xsw3    s3     t3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26

xcp4    t4     x      t4     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.712 nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xcn4    s4     x      s4     vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.712 nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xsw4    s4     t4     vss    vss  sky130_fd_pr__nfet_01v8  w=1.6   l=0.15  nf=2  ad=0.232 as=0.464 pd=2.18  ps=4.36

xcp5    t5     x      t5     vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.712 nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xcn5    s5     x      s5     vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.712 nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xsw5    s5     t5     vss    vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  nf=3  ad=0.619 as=0.619 pd=5.43  ps=5.43
.ends phase_trim
