* -----------------------------------------------------------------------------
* vhold.sp : buffered mid-rail and window-edge source for band search
* -----------------------------------------------------------------------------
.subckt vhold hold sel0 sel1 vctrl vzero vdd vss

* -----------------------------------------------------------------------------
* Control: enable and tap decode
* -----------------------------------------------------------------------------
xholdb    hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
xsel0b    sel0 vss vss vdd vdd sel0b sky130_fd_sc_hd__inv_1
xmid      sel0 sel1 vss vss vdd vdd pickmid sky130_fd_sc_hd__nor2_1
xlow      sel0b sel1 vss vss vdd vdd picklow sky130_fd_sc_hd__nor2_1
xmidb     pickmid vss vss vdd vdd pickmidb sky130_fd_sc_hd__inv_1
xlowb     picklow vss vss vdd vdd picklowb sky130_fd_sc_hd__inv_1
xhighb    sel1 vss vss vdd vdd pickhighb sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Ladder: ten equal units, 10 uA, off while hold is low
* -----------------------------------------------------------------------------
xrl10     vdd          tap9         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl9      tap9         tap8         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl8      tap8         tap7         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl7      tap7         tap6         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl6      tap6         tap5         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl5      tap5         tap4         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl4      tap4         tap3         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl3      tap3         tap2         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl2      tap2         tap1         vss               sky130_fd_pr__res_high_po    w=0.69 l=37
xrl1      tap1         ladderfoot   vss               sky130_fd_pr__res_high_po    w=0.69 l=37
* 10 um keeps the foot drop near 1 mV
xmfoot    ladderfoot   hold         vss          vss  sky130_fd_pr__nfet_01v8      w=10 l=0.15        ad=2.9 as=2.9 pd=20.6 ps=20.6

* -----------------------------------------------------------------------------
* Tap select: 00 0.50, 01 0.30, 1x 0.70 of VDD
* -----------------------------------------------------------------------------
* minimum pass gates: they only charge the amplifier's input gate; at mid-rail
* both standard devices sit near threshold at ss and -40 C, so the mid tap's
* gate is low-threshold and wider
xs5n      target       pickmid      tap5         vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5p      target       pickmidb     tap5         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n      target       picklow      tap3         vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p      target       picklowb     tap3         vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n      target       sel1         tap7         vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7p      target       pickhighb    tap7         vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Amplifier bias: 20 uA from a resistor, off while hold is low
* -----------------------------------------------------------------------------
xrbias    vdd          biastop      vss               sky130_fd_pr__res_high_po    w=0.69 l=70
* enable switch, 4 um for a small drop
xmen      biasn        holdb        biastop      vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2xL for a quiet bias
xmbias    biasn        biasn        vss          vss  sky130_fd_pr__nfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbiasoff biasn        holdb        vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
* fold sources run at six times this diode's current, equal to the tail
xmpb1     pbias        biasn        vss          vss  sky130_fd_pr__nfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb2     pbias        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.33 l=0.5       ad=1.55 as=1.55 pd=11.2 ps=11.2
* weak diode: puts the fold nodes about 0.3 V below VDD
xmpc1     pcascode     biasn        vss          vss  sky130_fd_pr__nfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc2     pcascode     pcascode     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=6 l=1            ad=1.74 as=1.74 pd=12.6 ps=12.6
* 120 uA tail: sets the slew current with the 1:12 output mirrors
xmtail    tail         biasn        vss          vss  sky130_fd_pr__nfet_01v8      w=12 l=1 nf=6      ad=1.74 as=2.32 pd=13.7 ps=18.3

* -----------------------------------------------------------------------------
* Folded symmetric OTA at unity gain, output mirrors 1:12
* -----------------------------------------------------------------------------
* The native pair works into a folded load, so the inputs reach 0.7 VDD
* with the drains near VDD. Feedback is taken from vzero: the output stage
* is a current source into C1, so the switch to C1 costs headroom only.
xm1       folda        target       tail         vss  sky130_fd_pr__nfet_03v3_nvt  w=20 l=0.6 nf=2    ad=2.9 as=5.8 pd=20.6 ps=41.2
xm2       foldb        vzero        tail         vss  sky130_fd_pr__nfet_03v3_nvt  w=20 l=0.6 nf=2    ad=2.9 as=5.8 pd=20.6 ps=41.2
* fold sources and cascodes: 120 uA each at about 0.2 V overdrive
xmfa      folda        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.5 nf=4    ad=4.64 as=6.96 pd=33.2 ps=49.7
xmfb      foldb        pbias        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.5 nf=4    ad=4.64 as=6.96 pd=33.2 ps=49.7
xmca      downa        pcascode     folda        vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.35 nf=4   ad=4.64 as=6.96 pd=33.2 ps=49.7
xmcb      downb        pcascode     foldb        vdd  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.35 nf=4   ad=4.64 as=6.96 pd=33.2 ps=49.7
* 60 uA diodes; L=0.5 keeps the 1:12 mirror error near 5 mV
xmda      downa        downa        vss          vss  sky130_fd_pr__nfet_01v8      w=5 l=0.5          ad=1.45 as=1.45 pd=10.6 ps=10.6
xmdb      downb        downb        vss          vss  sky130_fd_pr__nfet_01v8      w=5 l=0.5          ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsink    drive        downa        vss          vss  sky130_fd_pr__nfet_01v8      w=60 l=0.5 nf=12   ad=8.7 as=10.1 pd=63.5 ps=74.1
xmturn    turn         downb        vss          vss  sky130_fd_pr__nfet_01v8      w=5 l=0.5          ad=1.45 as=1.45 pd=10.6 ps=10.6
* L=1: the output PMOS spans 0.3 to 0.7 VDD, and a short one sets the offset
xmtop     turn         turn         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1           ad=5.8 as=5.8 pd=40.6 ps=40.6
xmsource  drive        turn         vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=240 l=1 nf=12    ad=34.8 as=40.6 pd=243 ps=284

* bias and mirror gates to the rails while hold is low, so the output stage
* is off; minimum devices
xoff1     pbias        hold         vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2     pcascode     hold         vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3     turn         hold         vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff4     downa        holdb        vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff5     downb        holdb        vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Output switches
* -----------------------------------------------------------------------------
* to C1: 20/40 um for about 200 Ohm; L=0.5 holds leakage under 0.1 nA at
* 125 C once hold is low
xszn      vzero        hold         drive        vss  sky130_fd_pr__nfet_01v8      w=20 l=0.5 nf=4    ad=2.9 as=4.35 pd=21.2 ps=31.7
xszp      vzero        holdb        drive        vdd  sky130_fd_pr__pfet_01v8      w=40 l=0.5 nf=8    ad=5.8 as=7.25 pd=42.3 ps=52.9
* vctrl rides on vzero through a short across the filter resistor; it sees
* no voltage when open, so low-threshold devices are safe here
xscn      vctrl        hold         vzero        vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp      vctrl        holdb        vzero        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.35         ad=2.32 as=2.32 pd=16.6 ps=16.6

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_drive   drive   vss  20f
cw_target  target  vss  5f

.ends vhold
