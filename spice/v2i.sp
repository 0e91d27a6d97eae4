* -----------------------------------------------------------------------------
* v2i.sp : degenerated V-to-I, tail mirror and bias low-pass
* -----------------------------------------------------------------------------
.subckt v2i vctrl vtail ibias vdd vss

* -----------------------------------------------------------------------------
* Floor share from the reference
* -----------------------------------------------------------------------------
* 10 uA, half the reference, at 1 um for matching
xbd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbf   pd    ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Control share and its resistor-tracking offset
* -----------------------------------------------------------------------------
* The offset branch carries (vdd - vgs)/R on the same resistor type, so the
* control share stays a fixed fraction of the tail current over the R corners.
* low threshold and wide so the resistor sets the gain
xv    pd vctrl src  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* 13 kOhm sets the tuning slope
xrv   src  vss vss sky130_fd_pr__res_high_po w=1 l=39
xvf   pd vdd   srcf vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* 43 kOhm, about 25 uA
xrvf  srcf vss vss sky130_fd_pr__res_high_po w=1 l=130

* -----------------------------------------------------------------------------
* Mirror to the tail reference
* -----------------------------------------------------------------------------
* low threshold for drain headroom on the control device at ss; gain 2.4 to the reference
xpd   pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
xpo   tg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.2 ps=65.6
* half of one ring tail
xo    tg tg vss vss sky130_fd_pr__nfet_01v8     w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.2 ps=43.7

* -----------------------------------------------------------------------------
* Bias low-pass
* -----------------------------------------------------------------------------
* 54 MHz at tt and 42 MHz at ss with the ring's tail gates
xrf   tg vtail vss sky130_fd_pr__res_high_po w=1 l=3
xcf   vtail vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends v2i
