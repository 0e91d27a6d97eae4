* -----------------------------------------------------------------------------
* mon_mux.sp : one-hot phase selector of transmission gates
* -----------------------------------------------------------------------------
.subckt mon_mux mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 out vdd vss

* -----------------------------------------------------------------------------
* Select complements
* -----------------------------------------------------------------------------
* Minimum inverters; each drives one gate's PMOS, about 150 fF.
xin0  selb0  sel0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip0  selb0  sel0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin1  selb1  sel1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip1  selb1  sel1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin2  selb2  sel2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip2  selb2  sel2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin3  selb3  sel3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip3  selb3  sel3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin4  selb4  sel4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip4  selb4  sel4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin5  selb5  sel5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip5  selb5  sel5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin6  selb6  sel6  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip6  selb6  sel6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18
xin7  selb7  sel7  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.19  as=0.19  pd=1.88   ps=1.88
xip7  selb7  sel7  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3   l=0.15  nf=1  ad=0.38  as=0.38  pd=3.18   ps=3.18

* -----------------------------------------------------------------------------
* Transmission gates
* -----------------------------------------------------------------------------
* The selected tap end swings only tens of millivolts about the filtered level, where both
* devices are weakest, and any difference of the on-resistance between the two halves of the
* cycle shifts the mean. Wide gates keep it under 0.5 kOhm at mid-rail, so that shift stays
* a few hundredths of a percent of duty. The phase side takes the shared inner diffusions, so
* each tap end carries the smaller junction, the same on all eight.
* Both devices are low-threshold, because standard ones sit near threshold at mid-rail at ss,
* -40 C and 1.71 V. Their lengths, above the minimum, cut the off gates' leakage at 125 C.
xtn0  mon0  sel0   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp0  mon0  selb0  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn1  mon1  sel1   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp1  mon1  selb1  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn2  mon2  sel2   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp2  mon2  selb2  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn3  mon3  sel3   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp3  mon3  selb3  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn4  mon4  sel4   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp4  mon4  selb4  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn5  mon5  sel5   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp5  mon5  selb5  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn6  mon6  sel6   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp6  mon6  selb6  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74
xtn7  mon7  sel7   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.25  nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xtp7  mon7  selb7  out  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   nf=4  ad=4.64  as=6.96  pd=33.16  ps=49.74

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* The out bus runs past all eight gates; each select line is short.
cw_out    out    vss  25f
cw_selb0  selb0  vss  2f
cw_selb1  selb1  vss  2f
cw_selb2  selb2  vss  2f
cw_selb3  selb3  vss  2f
cw_selb4  selb4  vss  2f
cw_selb5  selb5  vss  2f
cw_selb6  selb6  vss  2f
cw_selb7  selb7  vss  2f
.ends mon_mux
