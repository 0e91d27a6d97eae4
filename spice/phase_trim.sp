* -----------------------------------------------------------------------------
* phase_trim.sp : 5-bit capacitive delay trim for one phase
* -----------------------------------------------------------------------------
.subckt phase_trim in out t0 t1 t2 t3 t4 vdd vss

* -----------------------------------------------------------------------------
* Delay stages
* -----------------------------------------------------------------------------
* Each edge passes one bank on a rising node and one on a falling node, so both output
* edges move alike and the duty stays.
* NMOS at 2xLmin for threshold match. The 12 um PMOS drives the slow rising edge of x,
* whose threshold mismatch set most of the delay sigma.
xna     x      in     vss    vss  sky130_fd_pr__nfet_01v8  w=7     l=0.3   nf=1  ad=2.03  as=2.03  pd=14.6 ps=14.6
xpa     x      in     vdd    vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=1  ad=3.48  as=3.48  pd=24.6 ps=24.6

* output at four times the phase buffer's driver, for the phase loads and the bank on out
xno     out    x      vss    vss  sky130_fd_pr__nfet_01v8  w=6     l=0.3   nf=1  ad=1.74  as=1.74  pd=12.6 ps=12.6
xpo     out    x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  nf=1  ad=3.48  as=3.48  pd=24.6 ps=24.6

* wire estimate on the internal node
cw_x    x      vss    0.5f

* -----------------------------------------------------------------------------
* Code lines
* -----------------------------------------------------------------------------
* Both banks hang on one line a bit. Their nodes move in opposite directions, so the
* charge each bank pushes into a shared line is mostly taken back by the other.
* minimum input inverters
xnt0    tb0    t0     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt0    tb0    t0     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xnt1    tb1    t1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt1    tb1    t1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xnt2    tb2    t2     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt2    tb2    t2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xnt3    tb3    t3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt3    tb3    t3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xnt4    tb4    t4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt4    tb4    t4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26

* line drivers scaled with the group
xnl0    l0     tb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl0    l0     tb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xnl1    l1     tb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42 ps=2.84
xpl1    l1     tb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=2  ad=0.244 as=0.487 pd=2.26 ps=4.52
xnl2    l2     tb2    vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84 ps=4.26
xpl2    l2     tb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=4  ad=0.487 as=0.731 pd=4.52 ps=6.78
xnl3    l3     tb3    vss    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68 ps=7.1
xpl3    l3     tb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=8  ad=0.974 as=1.22  pd=9.04 ps=11.3
xnl4    l4     tb4    vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4 ps=12.8
xpl4    l4     tb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15  nf=16 ad=1.95  as=2.19  pd=18.1 ps=20.3

* -----------------------------------------------------------------------------
* Banks
* -----------------------------------------------------------------------------
* PMOS gate on the node, source and drain on the line: inverted while the line is high,
* depleted while it is low. A group of n units is one device of n 0.84 um fingers. Long
* gates put most of a unit's capacitance in the channel, so the depleted bank adds little
* overlap to the base delay.
* bank on x, 0.582 um: the fall edge's steps equal the rise edge's
xcx0    l0     x      l0     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.582 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcx1    l1     x      l1     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.582 nf=2  ad=0.244 as=0.487 pd=2.26 ps=4.52
xcx2    l2     x      l2     vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.582 nf=4  ad=0.487 as=0.731 pd=4.52 ps=6.78
xcx3    l3     x      l3     vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.582 nf=8  ad=0.974 as=1.22  pd=9.04 ps=11.3
xcx4    l4     x      l4     vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.582 nf=16 ad=1.95  as=2.19  pd=18.1 ps=20.3

* bank on out, 0.314 um: a step just under 1.5 ps at tt
xcout0  l0     out    l0     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.314 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcout1  l1     out    l1     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.314 nf=2  ad=0.244 as=0.487 pd=2.26 ps=4.52
xcout2  l2     out    l2     vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.314 nf=4  ad=0.487 as=0.731 pd=4.52 ps=6.78
xcout3  l3     out    l3     vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.314 nf=8  ad=0.974 as=1.22  pd=9.04 ps=11.3
xcout4  l4     out    l4     vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.314 nf=16 ad=1.95  as=2.19  pd=18.1 ps=20.3
.ends phase_trim
