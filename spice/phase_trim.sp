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
* 2.09 um each: one unit of both banks then adds 1.5 ps at tt
xna     x      in     vss    vss  sky130_fd_pr__nfet_01v8  w=2.09  l=0.15  nf=1  ad=0.606 as=0.606 pd=4.76  ps=4.76
xpa     x      in     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.09  l=0.15  nf=1  ad=0.606 as=0.606 pd=4.76  ps=4.76
xnb     y      x      vss    vss  sky130_fd_pr__nfet_01v8  w=2.09  l=0.15  nf=1  ad=0.606 as=0.606 pd=4.76  ps=4.76
xpb     y      x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.09  l=0.15  nf=1  ad=0.606 as=0.606 pd=4.76  ps=4.76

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
* A unit adds delay when its line is high. Each bank has its own line drivers, scaled
* with the group, so one bank's edges do not reach the other through a line.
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

xnlx0   lx0    tb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xplx0   lx0    tb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnlx1   lx1    tb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xplx1   lx1    tb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=2  ad=0.244 as=0.487 pd=2.26  ps=4.52
xnlx2   lx2    tb2    vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xplx2   lx2    tb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=4  ad=0.487 as=0.731 pd=4.52  ps=6.78
xnlx3   lx3    tb3    vss    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xplx3   lx3    tb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=8  ad=0.974 as=1.22  pd=9.04  ps=11.3
xnlx4   lx4    tb4    vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4  ps=12.8
xplx4   lx4    tb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15  nf=16 ad=1.95  as=2.19  pd=18.1  ps=20.3

xnly0   ly0    tb0    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xply0   ly0    tb0    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xnly1   ly1    tb1    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=2  ad=0.122 as=0.244 pd=1.42  ps=2.84
xply1   ly1    tb1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=2  ad=0.244 as=0.487 pd=2.26  ps=4.52
xnly2   ly2    tb2    vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  nf=4  ad=0.244 as=0.365 pd=2.84  ps=4.26
xply2   ly2    tb2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  nf=4  ad=0.487 as=0.731 pd=4.52  ps=6.78
xnly3   ly3    tb3    vss    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  nf=8  ad=0.487 as=0.609 pd=5.68  ps=7.1
xply3   ly3    tb3    vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15  nf=8  ad=0.974 as=1.22  pd=9.04  ps=11.3
xnly4   ly4    tb4    vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  nf=16 ad=0.974 as=1.1   pd=11.4  ps=12.8
xply4   ly4    tb4    vdd    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15  nf=16 ad=1.95  as=2.19  pd=18.1  ps=20.3

* -----------------------------------------------------------------------------
* Bank on x: 31 equal units in binary groups
* -----------------------------------------------------------------------------
* PMOS gate on the node, source and drain on the line: inverted while the line is high,
* depleted while it is low.
xux0    lx0    x      lx0    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux1    lx1    x      lx1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux2    lx1    x      lx1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux3    lx2    x      lx2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux4    lx2    x      lx2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux5    lx2    x      lx2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux6    lx2    x      lx2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux7    lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux8    lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux9    lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux10   lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux11   lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux12   lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux13   lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux14   lx3    x      lx3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux15   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux16   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux17   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux18   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux19   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux20   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux21   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux22   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux23   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux24   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux25   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux26   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux27   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux28   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux29   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xux30   lx4    x      lx4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Bank on y: 31 equal units in binary groups
* -----------------------------------------------------------------------------
xuy0    ly0    y      ly0    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy1    ly1    y      ly1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy2    ly1    y      ly1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy3    ly2    y      ly2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy4    ly2    y      ly2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy5    ly2    y      ly2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy6    ly2    y      ly2    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy7    ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy8    ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy9    ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy10   ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy11   ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy12   ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy13   ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy14   ly3    y      ly3    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy15   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy16   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy17   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy18   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy19   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy20   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy21   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy22   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy23   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy24   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy25   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy26   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy27   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy28   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy29   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xuy30   ly4    y      ly4    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
.ends phase_trim
