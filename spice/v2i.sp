* -----------------------------------------------------------------------------
* v2i.sp : degenerated V-to-I, tail mirror and bias low-pass
* -----------------------------------------------------------------------------
.subckt v2i vctrl vtail ibias fast vdd vss

* -----------------------------------------------------------------------------
* Reference input
* -----------------------------------------------------------------------------
* The reference only starts the offset core below, so the tail current keeps none of its spread.
xbd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Control share
* -----------------------------------------------------------------------------
* The control and offset shares carry about 190 uA together at mid-rail, so that their devices'
* noise is a small fraction of the tail current.
* low threshold and wide so the resistor sets the gain
xv    pd vctrl src  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13 pd=84.6 ps=95.2
* 5 kOhm sets the tuning slope, about 60 uA at mid-rail
xrv   src  vss vss sky130_fd_pr__res_high_po w=4 l=60

* -----------------------------------------------------------------------------
* Offset core, rising with temperature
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

* -----------------------------------------------------------------------------
* Offset low-pass
* -----------------------------------------------------------------------------
* Without it the core's own noise would set most of the ring's random jitter.
* The offset carries no loop signal, so a corner near 75 kHz, far below the loop bandwidth, takes
* it out and leaves the loop to suppress what passes. Its time constant of about 2.5 us is bypassed
* at power-up by the fast start below.
* 250 kOhm
xrn   na  naf vss sky130_fd_pr__res_high_po w=0.35 l=251
* A MOS gate gives its 7 pF in under a third of a MIM's area. naf sits near 0.76 V at every
* corner, well above the low threshold, so the channel stays inverted.
xcn   vss naf vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5

* -----------------------------------------------------------------------------
* Fast start
* -----------------------------------------------------------------------------
* While fast is high the switch shorts the low-pass resistor and a copy of the reference charges
* the low-pass node, which the core's own start path would take microseconds to lift. The start
* current enters on the core's side of the switch, so that its off leakage falls on the core's
* low-impedance node rather than behind 250 kOhm.
* smallest low-threshold device, on with its source near 0.76 V and fast at VDD
xsw   na  fast naf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start current, half the reference, only while fast is high
xsn   sd  ibias se   vss sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xse   se  fast  vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd   sd  sd    vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc   sc  sd    vdd  vdd sky130_fd_pr__pfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Long channel: ns stays some 70 mV below VDD once the flag trips, where a minimum-length device
* leaked 90 nA into na at ff, 125 C and lifted the tail current 0.45 % until fast fell.
xsg   na  ns    sc   vdd sky130_fd_pr__pfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The start current stops itself once the core carries about 4 uA, well below its 7 to 16 uA over
* corners, so that it leaves no charge on the node when fast falls. A copy of the core's PMOS
* current against a fifth of the reference lifts ns and turns the start device off.
xfp   ns  nb    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn   ns  ibias fe   vss sky130_fd_pr__nfet_01v8     w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xfe   fe  fast  vss  vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Offset share
* -----------------------------------------------------------------------------
* The core's degenerated device and resistor copied 13.2 times, about 125 uA, twelve times the
* current of the core's diode, which also carries the start-up current. The offset so follows a
* mirror of that diode over temperature, to about 1 % of the tail current. The degeneration lowers
* the copies' transconductance, so their own noise and what passes the low-pass count less.
xvo   pd naf  so   vss sky130_fd_pr__nfet_01v8 w=212 l=2 nf=48 ad=30.7 as=32 pd=226 ps=235
* 0.76 kOhm
xro   so  vss vss sky130_fd_pr__res_high_po w=13.2 l=30

* -----------------------------------------------------------------------------
* Mirror to the tail reference
* -----------------------------------------------------------------------------
* low threshold for drain headroom on the control device at ss, gain 5.3 to the reference
xpd   pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5 nf=16 ad=11.6 as=13   pd=84.6 ps=95.2
xpo   tg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=426 l=0.5 nf=42 ad=61.8 as=64.7 pd=438  ps=459
* three ring tails, so each tail copies a third of the reference's noise
xo    tg tg vss vss sky130_fd_pr__nfet_01v8     w=336 l=0.5 nf=48 ad=48.7 as=50.8 pd=350  ps=364

* -----------------------------------------------------------------------------
* Bias low-pass
* -----------------------------------------------------------------------------
* The resistor's noise reaches the tails unfiltered, so it is kept small. 330 Ohm into the ring's
* tail gates, with the mirror, gives about 114, 141 and 169 MHz at ss, tt and ff.
xrf   tg vtail vss sky130_fd_pr__res_high_po w=4 l=2.75
.ends v2i
