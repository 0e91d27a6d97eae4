* -----------------------------------------------------------------------------
* v2i.sp : degenerated V-to-I, tail mirror and bias low-pass
* -----------------------------------------------------------------------------
.subckt v2i vctrl vtail ibias vdd vss

* -----------------------------------------------------------------------------
* Reference input
* -----------------------------------------------------------------------------
* The tail current takes no share of the fixed reference. A fixed share would make the control
* share a smaller fraction of the tail current at ss than at ff, and Kvco at tt and ff would have
* to rise to keep the tuning at ss. The diode only sinks the reference, so the pin sits one Vgs
* above ground.
xbd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Control share and its resistor-tracking offset
* -----------------------------------------------------------------------------
* The offset branch carries (vdd - vgs)/R on the same resistor type, so the
* control share stays a fixed fraction of the tail current over the R corners.
* low threshold and wide so the resistor sets the gain
xv    pd vctrl src  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* 16 kOhm sets the tuning slope, about 20 uA at mid-rail
xrv   src  vss vss sky130_fd_pr__res_high_po w=1 l=47
xvf   pd vdd   srcf vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* 26 kOhm, about 41 uA
xrvf  srcf vss vss sky130_fd_pr__res_high_po w=1 l=78

* -----------------------------------------------------------------------------
* Mirror to the tail reference
* -----------------------------------------------------------------------------
* low threshold for drain headroom on the control device at ss, gain 2.9 to the reference
xpd   pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
xpo   tg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=58 l=0.5 nf=6 ad=8.41 as=11.2 pd=59.7 ps=79.7
* half of one ring tail
xo    tg tg vss vss sky130_fd_pr__nfet_01v8     w=42 l=0.5 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3

* -----------------------------------------------------------------------------
* Bias low-pass
* -----------------------------------------------------------------------------
* 1.8 kOhm into the ring's tail gates alone gives 41, 49 and 59 MHz at ss, tt and ff. A MIM
* here would add its own corner spread to the resistor's and push ff past 60 MHz.
xrf   tg vtail vss sky130_fd_pr__res_high_po w=1 l=4.35
.ends v2i
