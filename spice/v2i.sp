* -----------------------------------------------------------------------------
* v2i.sp : degenerated V-to-I, tail mirror and bias low-pass
* -----------------------------------------------------------------------------
.subckt v2i vctrl vtail ibias vdd vss

* -----------------------------------------------------------------------------
* Reference input
* -----------------------------------------------------------------------------
* The reference only starts the offset core below, so the tail current keeps none of its spread.
xbd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Control share
* -----------------------------------------------------------------------------
* low threshold and wide so the resistor sets the gain
xv    pd vctrl src  vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
* 20 kOhm sets the tuning slope, about 15 uA at mid-rail
xrv   src  vss vss sky130_fd_pr__res_high_po w=1 l=60

* -----------------------------------------------------------------------------
* Offset share, rising with temperature
* -----------------------------------------------------------------------------
* At a fixed tail current the ring slows by about a quarter from -40 to 125 C, as the loads lose
* mobility. The offset comes from a beta multiplier in moderate inversion, whose current rises
* about 1.5 times over that range and, like the control share, falls as R rises.
xcd   na na   vss  vss sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four times the diode's width, about 10 uA
xcr   nb na   nr   vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
* 10 kOhm
xrc   nr  vss vss sky130_fd_pr__res_high_po w=1 l=30
xcp   nb nb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcq   na nb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A core with no current would stay there. The reference pulls about 1 uA through the core's PMOS
* diode at all times, so the zero state cannot hold.
xcs   nb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three times the core, about 30 uA into the mirror
xvf   pd na   vss  vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=14.3 ps=14.3

* -----------------------------------------------------------------------------
* Mirror to the tail reference
* -----------------------------------------------------------------------------
* low threshold for drain headroom on the control device at ss, gain 3.5 to the reference
xpd   pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9  as=4.35 pd=21.2 ps=31.7
xpo   tg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=7 ad=10.2 as=11.6 pd=72.9 ps=82.9
* half of one ring tail
xo    tg tg vss vss sky130_fd_pr__nfet_01v8     w=56 l=0.5 nf=8 ad=8.12 as=10.2 pd=58.3 ps=72.9

* -----------------------------------------------------------------------------
* Bias low-pass
* -----------------------------------------------------------------------------
* 1.3 kOhm into the ring's tail gates alone gives about 42, 52 and 60 MHz at ss, tt and ff. A MIM
* here would add its own corner spread to the resistor's.
xrf   tg vtail vss sky130_fd_pr__res_high_po w=1 l=2.75
.ends v2i
