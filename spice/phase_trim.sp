* -----------------------------------------------------------------------------
* phase_trim.sp : 5-bit capacitive delay trim for one phase
* -----------------------------------------------------------------------------
.subckt phase_trim in out t0 t1 t2 t3 t4 vdd vss

* -----------------------------------------------------------------------------
* Delay stages
* -----------------------------------------------------------------------------
* Two equal inverters, each driving an equal bank on the same code. An output edge passes
* one bank on a rising node and one on a falling node, so both output edges move alike
* and the duty stays.
* 2.06 um each: one unit of both banks then adds just under 1.5 ps at tt
xna     x      in     vss    vss  sky130_fd_pr__nfet_01v8  w=2.06  l=0.15  nf=1  ad=0.597 as=0.597 pd=4.7  ps=4.7
xpa     x      in     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.06  l=0.15  nf=1  ad=0.597 as=0.597 pd=4.7  ps=4.7
xnb     y      x      vss    vss  sky130_fd_pr__nfet_01v8  w=2.06  l=0.15  nf=1  ad=0.597 as=0.597 pd=4.7  ps=4.7
xpb     y      x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.06  l=0.15  nf=1  ad=0.597 as=0.597 pd=4.7  ps=4.7

* output driver as the phase buffer's, NMOS at half the PMOS, into the same load
xnc     z      y      vss    vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  nf=1  ad=0.232 as=0.232 pd=2.18  ps=2.18
xpc     z      y      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.6   l=0.15  nf=1  ad=0.464 as=0.464 pd=3.78  ps=3.78
xno     out    z      vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58
xpo     out    z      vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

* wire estimates on the internal nodes
cw_x    x      vss    0.5f
cw_y    y      vss    0.5f
cw_z    z      vss    0.5f

* -----------------------------------------------------------------------------
* Code lines
* -----------------------------------------------------------------------------
* Both banks hang on one line a bit. Their nodes move in opposite directions, so the
* charge each bank pushes into a shared line is mostly taken back by the other.
xnt0    tb0    t0     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpt0    tb0    t0     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnt1    tb1    t1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpt1    tb1    t1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnt2    tb2    t2     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpt2    tb2    t2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnt3    tb3    t3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpt3    tb3    t3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnt4    tb4    t4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpt4    tb4    t4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26

* line drivers scaled with the group
xnl0    l0     tb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpl0    l0     tb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnl1    l1     tb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xpl1    l1     tb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=2  ad=0.244 as=0.487 pd=2.26  ps=4.52
xnl2    l2     tb2    vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xpl2    l2     tb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=4  ad=0.487 as=0.731 pd=4.52  ps=6.78
xnl3    l3     tb3    vss    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xpl3    l3     tb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=8  ad=0.974 as=1.22  pd=9.04  ps=11.3
xnl4    l4     tb4    vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4  ps=12.8
xpl4    l4     tb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15  nf=16 ad=1.95  as=2.19  pd=18.1  ps=20.3

* -----------------------------------------------------------------------------
* Banks
* -----------------------------------------------------------------------------
* PMOS gate on the node, source and drain on the line: inverted while the line is high,
* depleted while it is low. A group of n units is one device of n 0.42 um fingers.
xcx0    l0     x      l0     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xcx1    l1     x      l1     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xcx2    l2     x      l2     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xcx3    l3     x      l3     vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xcx4    l4     x      l4     vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4  ps=12.8

xcy0    l0     y      l0     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xcy1    l1     y      l1     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xcy2    l2     y      l2     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xcy3    l3     y      l3     vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xcy4    l4     y      l4     vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4  ps=12.8
.ends phase_trim
