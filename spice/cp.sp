* -----------------------------------------------------------------------------
* cp.sp : cascoded current-steering charge pump with PTAT reference
* -----------------------------------------------------------------------------
.subckt cp up upb dn dnb isel0 isel1 vctrl vdd vss

* -----------------------------------------------------------------------------
* Reference voltage, proportional to absolute temperature
* -----------------------------------------------------------------------------
* The oscillator's gain in a band falls 1.6 to 1.8 times from -40 to 125 C,
* so the pump current times the filter resistor rises with absolute
* temperature: vref = VT ln 8 R2/R1, 0.33 V at 25 C, R1 and R2 of one unit.
xq1       vss          vss          e1                sky130_fd_pr__pnp_05v5_W3p40L3p40
* eight emitters against one
xq2a      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h      vss          vss          e2                sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1, four units, 13.4 kOhm: 4 uA at 25 C
xr10      r2           r1a          vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr11      r1a          r1b          vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr12      r1b          r1c          vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr13      r1c          e2           vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
* equal sources into both emitters and R2; long for a high output resistance
xpp1      e1           pg           vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=4            ad=2.32 as=2.32 pd=16.6 ps=16.6
xpp2      r2           pg           vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=4            ad=2.32 as=2.32 pd=16.6 ps=16.6
xpp3      vref         pg           vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=4            ad=2.32 as=2.32 pd=16.6 ps=16.6
* R2, 26 units, 87 kOhm
xr200     vref         r2n1         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr201     r2n1         r2n2         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr202     r2n2         r2n3         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr203     r2n3         r2n4         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr204     r2n4         r2n5         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr205     r2n5         r2n6         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr206     r2n6         r2n7         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr207     r2n7         r2n8         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr208     r2n8         r2n9         vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr209     r2n9         r2n10        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr210     r2n10        r2n11        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr211     r2n11        r2n12        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr212     r2n12        r2n13        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr213     r2n13        r2n14        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr214     r2n14        r2n15        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr215     r2n15        r2n16        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr216     r2n16        r2n17        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr217     r2n17        r2n18        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr218     r2n18        r2n19        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr219     r2n19        r2n20        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr220     r2n20        r2n21        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr221     r2n21        r2n22        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr222     r2n22        r2n23        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr223     r2n23        r2n24        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr224     r2n24        r2n25        vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
xr225     r2n25        vss          vss               sky130_fd_pr__res_high_po    w=1.41 l=14.25
* filters the reference's noise from the pump current
xcref     vref         vss                            sky130_fd_pr__cap_mim_m3_1   w=10 l=10

* Amplifier holding r2 at e1. Native pair, wide for a low offset against the
* 53 mV across R1, with its tail on the reference amplifier's bias.
xmq1      qmirror      r2           qtail        vss  sky130_fd_pr__nfet_03v3_nvt  w=16 l=0.9 nf=2    ad=2.32 as=4.64 pd=18.3 ps=36.6
xmq2      pg           e1           qtail        vss  sky130_fd_pr__nfet_03v3_nvt  w=16 l=0.9 nf=2    ad=2.32 as=4.64 pd=18.3 ps=36.6
xmq3      qmirror      qmirror      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq4      pg           qmirror      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqt      qtail        ampbias      vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the core's loop
xcq       vdd          pg                             sky130_fd_pr__cap_mim_m3_1   w=8 l=8
* The core also rests with no current and pg at the rail. A weak pull-up
* lifts refstart while e1 sits low, and refstart pulls pg down until the
* emitters conduct.
xrs1      refstart     vss          vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20        ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2      refstart     e1           vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs3      pg           refstart     vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=1          ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Reference amplifier
* -----------------------------------------------------------------------------
* Its tail comes from a resistor, not from the current it regulates, so the
* amplifier always runs. The mirrors behind it need the start-up below.
xrbias    vdd          ampbias      vss               sky130_fd_pr__res_high_po    w=0.69 l=130
* 2xL for a quiet bias; 2:1 into the tail
xmbias    ampbias      ampbias      vss          vss  sky130_fd_pr__nfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail    reftail      ampbias      vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
* native pair: the inputs sit at 0.27 to 0.45 V, below a normal nfet's threshold
xma1      refmirror    vref         reftail      vss  sky130_fd_pr__nfet_03v3_nvt  w=4 l=0.6          ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2      refgate      vsense       reftail      vss  sky130_fd_pr__nfet_03v3_nvt  w=4 l=0.6          ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror for a low offset
xma3      refmirror    refmirror    vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4      refgate      refmirror    vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the reference loop
xccomp    refgate      vss                            sky130_fd_pr__cap_mim_m3_1   w=8 l=8
* follower sized for 16 uA at about 0.2 V overdrive
xmfollow  pmaster      refgate      vsense       vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
* Iref = vref/21.2 kOhm, 15.7 uA at 25 C; same kind and width as the filter
* resistor and R1, so Icp*R follows the core's VT ln 8 alone.
xrref     vsense       vss          vss               sky130_fd_pr__res_high_po    w=1.41 l=90.62

* -----------------------------------------------------------------------------
* PMOS master with low-voltage cascode
* -----------------------------------------------------------------------------
* one unit: W=20 L=1 for matching and 0.2 V overdrive, cascode at
* the lvt minimum length for headroom
xmp0      pmastermid   pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xmp0c     pmaster      pcascode     pmastermid   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2

* -----------------------------------------------------------------------------
* NMOS master fed by a PMOS copy
* -----------------------------------------------------------------------------
* PMOS copy: one unit
xmp1      pcopymid     pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xmp1c     nmaster      pcascode     pcopymid     vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2
* one NMOS unit: W=10 L=1 for matching, cascode L=0.5
xmn0c     nmaster      ncascode     nmastermid   vss  sky130_fd_pr__nfet_01v8      w=10 l=0.5         ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn0      nmastermid   nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=10 l=1           ad=2.9 as=2.9 pd=20.6 ps=20.6

* -----------------------------------------------------------------------------
* Cascode gate biases
* -----------------------------------------------------------------------------
* The diodes run at 1/8 (NMOS) and 1/4 (PMOS) of the unit density, which
* leaves each mirror about 0.2 V of drain headroom.
xmp2      pbiasmid     pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xmp2c     ncascode     pcascode     pbiasmid     vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2
xmn2      ncascode     ncascode     vss          vss  sky130_fd_pr__nfet_01v8      w=2.5 l=2          ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn3      nbiasmid     nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=10 l=1           ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn3c     pcascode     ncascode     nbiasmid     vss  sky130_fd_pr__nfet_01v8      w=10 l=0.5         ad=2.9 as=2.9 pd=20.6 ps=20.6
xmp3      pcascode     pcascode     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=5 l=1            ad=1.45 as=1.45 pd=10.6 ps=10.6

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The bias also rests with pmaster pulled low by the follower, pcascode at the
* rail and every cascode off, which a supply ramp leaves at cold. sudet rises
* only there and pulls pcascode down until the NMOS master carries current.
* 1/160 of a unit from pmaster: strong with pmaster at ground, 0.1 uA running
xmsu1     sudet        pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=4          ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1/10 of a unit from nmaster: holds sudet near ground once the master runs
xmsu2     sudet        nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the cascode gate down; off with its gate near ground
xmsu3     pcascode     sudet        vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=0.5          ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Bias decoupling
* -----------------------------------------------------------------------------
* 1 pF each holds the mirror gates still while the switches kick the
* output nodes
xcbp1     vdd          pmaster                        sky130_fd_pr__cap_mim_m3_1   w=22 l=22
xcbp2     vdd          pcascode                       sky130_fd_pr__cap_mim_m3_1   w=22 l=22
xcbn1     nmaster      vss                            sky130_fd_pr__cap_mim_m3_1   w=22 l=22
xcbn2     ncascode     vss                            sky130_fd_pr__cap_mim_m3_1   w=22 l=22

* -----------------------------------------------------------------------------
* Current select: isel 00 four units, 01 five, 1x six (63, 79, 95 uA at tt)
* -----------------------------------------------------------------------------
xsel0b    isel0 vss vss vdd vdd isel0_b sky130_fd_sc_hd__inv_1
xunita    isel0_b isel1 vss vss vdd vdd unita_on sky130_fd_sc_hd__nor2_1
xunitab   unita_on vss vss vdd vdd unita_off sky130_fd_sc_hd__inv_1
xunitbb   isel1 vss vss vdd vdd unitb_off sky130_fd_sc_hd__inv_1

* Cascode gates of the switched units take the bias when on and the rail
* when off. Minimum switches: the gates draw no current.
xgpa1     pcascodea    unita_off    pcascode     vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpa2     pcascodea    unita_on     pcascode     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpa3     pcascodea    unita_on     vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpb1     pcascodeb    unitb_off    pcascode     vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpb2     pcascodeb    isel1        pcascode     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpb3     pcascodeb    isel1        vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
* The PMOS units' mirror gates are switched as well. With only the cascode
* off, units a and b leaked 11 uA through their low-threshold cascodes at
* ff, 125 C and 1.71 V, and UP ran 12 % above DN.
xgma1     pmastera     unita_off    pmaster      vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgma2     pmastera     unita_on     pmaster      vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgma3     pmastera     unita_on     vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgmb1     pmasterb     unitb_off    pmaster      vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgmb2     pmasterb     isel1        pmaster      vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgmb3     pmasterb     isel1        vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgna1     ncascodea    unita_off    ncascode     vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgna2     ncascodea    unita_on     ncascode     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgna3     ncascodea    unita_off    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgnb1     ncascodeb    unitb_off    ncascode     vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgnb2     ncascodeb    isel1        ncascode     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58
xgnb3     ncascodeb    unitb_off    vss          vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15       ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Source units: four fixed, one on unit a, two on unit b
* -----------------------------------------------------------------------------
* same finger as the PMOS master
xpfix     pfixed       pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=80 l=1 nf=8      ad=11.6 as=14.5 pd=82.3 ps=103
xpfixc    psource      pcascode     pfixed       vdd  sky130_fd_pr__pfet_01v8_lvt  w=80 l=0.35 nf=8   ad=11.6 as=14.5 pd=82.3 ps=103
xpa       punita       pmastera     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xpac      psource      pcascodea    punita       vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2
xpb       punitb       pmasterb     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=40 l=1 nf=4      ad=5.8 as=8.7 pd=41.2 ps=61.7
xpbc      psource      pcascodeb    punitb       vdd  sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35 nf=4   ad=5.8 as=8.7 pd=41.2 ps=61.7

* -----------------------------------------------------------------------------
* Sink units
* -----------------------------------------------------------------------------
* same finger as the NMOS master
xnfix     nfixed       nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=40 l=1 nf=4      ad=5.8 as=8.7 pd=41.2 ps=61.7
xnfixc    nsink        ncascode     nfixed       vss  sky130_fd_pr__nfet_01v8      w=40 l=0.5 nf=4    ad=5.8 as=8.7 pd=41.2 ps=61.7
xna       nunita       nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=10 l=1           ad=2.9 as=2.9 pd=20.6 ps=20.6
xnac      nsink        ncascodea    nunita       vss  sky130_fd_pr__nfet_01v8      w=10 l=0.5         ad=2.9 as=2.9 pd=20.6 ps=20.6
xnb       nunitb       nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xnbc      nsink        ncascodeb    nunitb       vss  sky130_fd_pr__nfet_01v8      w=20 l=0.5 nf=2    ad=2.9 as=5.8 pd=20.6 ps=41.2

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* Wide switches keep psource and nsink within tens of mV of vctrl through
* each handover; the charge those nodes give up or take back lands on
* vctrl. Narrower pairs left 2 to 4 fC a cycle.
xswpo     vctrl        upb          psource      vdd  sky130_fd_pr__pfet_01v8      w=20 l=0.15        ad=5.8 as=5.8 pd=40.6 ps=40.6
xswpd     dump         up           psource      vdd  sky130_fd_pr__pfet_01v8      w=20 l=0.15        ad=5.8 as=5.8 pd=40.6 ps=40.6
xswno     vctrl        dn           nsink        vss  sky130_fd_pr__nfet_01v8      w=10 l=0.15        ad=2.9 as=2.9 pd=20.6 ps=20.6
xswnd     dump         dnb          nsink        vss  sky130_fd_pr__nfet_01v8      w=10 l=0.15        ad=2.9 as=2.9 pd=20.6 ps=20.6

* -----------------------------------------------------------------------------
* Dump buffer: folded cascode at unity gain
* -----------------------------------------------------------------------------
* native pair at the longest modelled length: its drains sit on the fold
* near VDD, so the input reaches VDD-0.3 V
xmo1      folda        vctrl        dumptail     vss  sky130_fd_pr__nfet_03v3_nvt  w=8 l=0.9          ad=2.32 as=2.32 pd=16.6 ps=16.6
xmo2      foldb        dump         dumptail     vss  sky130_fd_pr__nfet_03v3_nvt  w=8 l=0.9          ad=2.32 as=2.32 pd=16.6 ps=16.6
* one NMOS unit of tail, one PMOS unit into each fold
xmo3      dumptail     nmaster      vss          vss  sky130_fd_pr__nfet_01v8      w=10 l=1           ad=2.9 as=2.9 pd=20.6 ps=20.6
xmo4      folda        pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xmo5      foldb        pmaster      vdd          vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=2      ad=2.9 as=5.8 pd=20.6 ps=41.2
xmo6      dumpmirror   pcascode     folda        vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2
xmo7      dump         pcascode     foldb        vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=0.35 nf=2   ad=2.9 as=5.8 pd=20.6 ps=41.2
* half units: each side carries about half a unit
xmo8      dumpmirror   ncascode     dumpmid1     vss  sky130_fd_pr__nfet_01v8      w=5 l=0.5          ad=1.45 as=1.45 pd=10.6 ps=10.6
xmo9      dump         ncascode     dumpmid2     vss  sky130_fd_pr__nfet_01v8      w=5 l=0.5          ad=1.45 as=1.45 pd=10.6 ps=10.6
xmo10     dumpmid1     dumpmirror   vss          vss  sky130_fd_pr__nfet_01v8      w=5 l=1            ad=1.45 as=1.45 pd=10.6 ps=10.6
xmo11     dumpmid2     dumpmirror   vss          vss  sky130_fd_pr__nfet_01v8      w=5 l=1            ad=1.45 as=1.45 pd=10.6 ps=10.6
* 2 pF on dump: the load that compensates the buffer, and a reservoir while
* one side pumps alone
xcdump    dump         vss                            sky130_fd_pr__cap_mim_m3_1   w=32 l=32

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_psource  psource  vss  5f
cw_nsink    nsink    vss  5f
cw_dump     dump     vss  10f

.ends cp
