* -----------------------------------------------------------------------------
* div2.sp : TSPC divide-by-2 and its clock-pin dummy
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
.subckt div2 clk q vdd vss

* stage 1, transparent while clk is low; series PMOS at 2.4x the NMOS for equal pull
xp1a  s1   qb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp1b  a    clk  s1   vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xn1   a    qb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26

* stage 2, precharged while clk is low; 1.5 um series pair for 1 GHz at ss
xp2   b    clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xn2a  b    a    s2   vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xn2b  s2   clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58

* stage 3, holds qb while clk is low; sized like stage 2 for a symmetric qb
xp3   qb   b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xn3a  qb   clk  s3   vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xn3b  s3   b    vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58

* output driver for the five div58 clock pins
xnq   q    qb   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpq   q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

cw_a   a    vss  0.5f
cw_b   b    vss  0.5f
cw_qb  qb   vss  0.5f
.ends div2
