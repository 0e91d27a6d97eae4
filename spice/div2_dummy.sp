* -----------------------------------------------------------------------------
* div2_dummy.sp : divider clock load for the phases without a divider
* -----------------------------------------------------------------------------
* Same four clock gates as the divider with channels tied to their rails, so each
* phase sees an equal gate load and the dummy draws only its gate charge.
.subckt div2_dummy clk vdd vss
xp1b  vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp2   vdd  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xn2b  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
xn3a  vss  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  nf=1  ad=0.44  as=0.44  pd=3.58  ps=3.58
.ends div2_dummy
