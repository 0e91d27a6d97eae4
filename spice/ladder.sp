* -----------------------------------------------------------------------------
* ladder.sp : 32-tap res_high_po string and 5-bit tap tree
* -----------------------------------------------------------------------------
.subckt ladder c0 c1 c2 c3 c4 en tap vdd vss

* -----------------------------------------------------------------------------
* Select bits, true and complement
* -----------------------------------------------------------------------------
xc0b      c0 vss vss vdd vdd c0b sky130_fd_sc_hd__inv_2
xc0t      c0b vss vss vdd vdd c0t sky130_fd_sc_hd__inv_2
xc1b      c1 vss vss vdd vdd c1b sky130_fd_sc_hd__inv_2
xc1t      c1b vss vss vdd vdd c1t sky130_fd_sc_hd__inv_2
xc2b      c2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_2
xc2t      c2b vss vss vdd vdd c2t sky130_fd_sc_hd__inv_2
xc3b      c3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_2
xc3t      c3b vss vss vdd vdd c3t sky130_fd_sc_hd__inv_2
xc4b      c4 vss vss vdd vdd c4b sky130_fd_sc_hd__inv_2
xc4t      c4b vss vss vdd vdd c4t sky130_fd_sc_hd__inv_2
xenb      en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xent      enb vss vss vdd vdd ent sky130_fd_sc_hd__inv_4

* -----------------------------------------------------------------------------
* String: 155 equal units, 62 below tap 0 and 62 above tap 31
* -----------------------------------------------------------------------------
* Every part of the string is the same unit, so head and body, which move
* differently over corners and temperature, keep every ratio. 5.73 um is the
* kit's widest: the head's 6.3 % um mismatch and the body's 2.1 % um give
* 1.1 % a unit, 0.07 LSB at the middle tap. 160 Ohm a unit keeps the string
* under 100 uA at ff, -40 C, 1.89 V with the low resistor corner.
xr155     vdd          s154         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr154     s154         s153         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr153     s153         s152         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr152     s152         s151         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr151     s151         s150         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr150     s150         s149         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr149     s149         s148         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr148     s148         s147         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr147     s147         s146         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr146     s146         s145         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr145     s145         s144         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr144     s144         s143         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr143     s143         s142         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr142     s142         s141         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr141     s141         s140         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr140     s140         s139         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr139     s139         s138         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr138     s138         s137         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr137     s137         s136         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr136     s136         s135         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr135     s135         s134         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr134     s134         s133         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr133     s133         s132         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr132     s132         s131         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr131     s131         s130         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr130     s130         s129         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr129     s129         s128         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr128     s128         s127         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr127     s127         s126         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr126     s126         s125         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr125     s125         s124         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr124     s124         s123         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr123     s123         s122         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr122     s122         s121         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr121     s121         s120         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr120     s120         s119         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr119     s119         s118         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr118     s118         s117         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr117     s117         s116         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr116     s116         s115         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr115     s115         s114         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr114     s114         s113         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr113     s113         s112         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr112     s112         s111         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr111     s111         s110         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr110     s110         s109         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr109     s109         s108         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr108     s108         s107         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr107     s107         s106         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr106     s106         s105         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr105     s105         s104         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr104     s104         s103         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr103     s103         s102         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr102     s102         s101         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr101     s101         s100         vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr100     s100         s99          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr99      s99          s98          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr98      s98          s97          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr97      s97          s96          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr96      s96          s95          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr95      s95          s94          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr94      s94          t31          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr93      t31          t30          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr92      t30          t29          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr91      t29          t28          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr90      t28          t27          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr89      t27          t26          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr88      t26          t25          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr87      t25          t24          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr86      t24          t23          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr85      t23          t22          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr84      t22          t21          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr83      t21          t20          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr82      t20          t19          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr81      t19          t18          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr80      t18          t17          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr79      t17          t16          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr78      t16          t15          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr77      t15          t14          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr76      t14          t13          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr75      t13          t12          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr74      t12          t11          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr73      t11          t10          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr72      t10          t9           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr71      t9           t8           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr70      t8           t7           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr69      t7           t6           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr68      t6           t5           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr67      t5           t4           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr66      t4           t3           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr65      t3           t2           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr64      t2           t1           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr63      t1           t0           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr62      t0           s61          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr61      s61          s60          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr60      s60          s59          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr59      s59          s58          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr58      s58          s57          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr57      s57          s56          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr56      s56          s55          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr55      s55          s54          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr54      s54          s53          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr53      s53          s52          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr52      s52          s51          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr51      s51          s50          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr50      s50          s49          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr49      s49          s48          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr48      s48          s47          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr47      s47          s46          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr46      s46          s45          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr45      s45          s44          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr44      s44          s43          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr43      s43          s42          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr42      s42          s41          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr41      s41          s40          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr40      s40          s39          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr39      s39          s38          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr38      s38          s37          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr37      s37          s36          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr36      s36          s35          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr35      s35          s34          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr34      s34          s33          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr33      s33          s32          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr32      s32          s31          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr31      s31          s30          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr30      s30          s29          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr29      s29          s28          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr28      s28          s27          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr27      s27          s26          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr26      s26          s25          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr25      s25          s24          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr24      s24          s23          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr23      s23          s22          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr22      s22          s21          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr21      s21          s20          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr20      s20          s19          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr19      s19          s18          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr18      s18          s17          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr17      s17          s16          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr16      s16          s15          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr15      s15          s14          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr14      s14          s13          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr13      s13          s12          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr12      s12          s11          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr11      s11          s10          vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr10      s10          s9           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr9       s9           s8           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr8       s8           s7           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr7       s7           s6           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr6       s6           s5           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr5       s5           s4           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr4       s4           s3           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr3       s3           s2           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr2       s2           s1           vss               sky130_fd_pr__res_high_po_5p73 l=1.54
xr1       s1           foot         vss               sky130_fd_pr__res_high_po_5p73 l=1.54

* 80 um: 0.7 mV of drop at 80 uA, 0.4 mV at the taps, under a twentieth of a code
xmfoot    foot         ent          vss          vss  sky130_fd_pr__nfet_01v8      w=80 l=0.15 nf=16  ad=11.6 as=12.76 pd=91.6 ps=100.76

* -----------------------------------------------------------------------------
* Tap tree, c0 nearest the string
* -----------------------------------------------------------------------------
* 1.5/3 um gates: 5 in series stay below the string's own 6 kOhm at the middle tap
* level 1, c0
xg0_0n    a0           c0b          t0           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_0p    a0           c0t          t0           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_1n    a0           c0t          t1           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_1p    a0           c0b          t1           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_2n    a1           c0b          t2           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_2p    a1           c0t          t2           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_3n    a1           c0t          t3           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_3p    a1           c0b          t3           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_4n    a2           c0b          t4           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_4p    a2           c0t          t4           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_5n    a2           c0t          t5           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_5p    a2           c0b          t5           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_6n    a3           c0b          t6           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_6p    a3           c0t          t6           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_7n    a3           c0t          t7           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_7p    a3           c0b          t7           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_8n    a4           c0b          t8           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_8p    a4           c0t          t8           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_9n    a4           c0t          t9           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_9p    a4           c0b          t9           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_10n   a5           c0b          t10          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_10p   a5           c0t          t10          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_11n   a5           c0t          t11          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_11p   a5           c0b          t11          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_12n   a6           c0b          t12          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_12p   a6           c0t          t12          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_13n   a6           c0t          t13          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_13p   a6           c0b          t13          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_14n   a7           c0b          t14          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_14p   a7           c0t          t14          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_15n   a7           c0t          t15          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_15p   a7           c0b          t15          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_16n   a8           c0b          t16          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_16p   a8           c0t          t16          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_17n   a8           c0t          t17          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_17p   a8           c0b          t17          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_18n   a9           c0b          t18          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_18p   a9           c0t          t18          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_19n   a9           c0t          t19          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_19p   a9           c0b          t19          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_20n   a10          c0b          t20          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_20p   a10          c0t          t20          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_21n   a10          c0t          t21          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_21p   a10          c0b          t21          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_22n   a11          c0b          t22          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_22p   a11          c0t          t22          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_23n   a11          c0t          t23          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_23p   a11          c0b          t23          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_24n   a12          c0b          t24          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_24p   a12          c0t          t24          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_25n   a12          c0t          t25          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_25p   a12          c0b          t25          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_26n   a13          c0b          t26          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_26p   a13          c0t          t26          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_27n   a13          c0t          t27          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_27p   a13          c0b          t27          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_28n   a14          c0b          t28          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_28p   a14          c0t          t28          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_29n   a14          c0t          t29          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_29p   a14          c0b          t29          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_30n   a15          c0b          t30          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_30p   a15          c0t          t30          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg0_31n   a15          c0t          t31          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg0_31p   a15          c0b          t31          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
* level 2, c1
xg1_0n    b0           c1b          a0           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_0p    b0           c1t          a0           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_1n    b0           c1t          a1           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_1p    b0           c1b          a1           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_2n    b1           c1b          a2           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_2p    b1           c1t          a2           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_3n    b1           c1t          a3           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_3p    b1           c1b          a3           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_4n    b2           c1b          a4           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_4p    b2           c1t          a4           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_5n    b2           c1t          a5           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_5p    b2           c1b          a5           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_6n    b3           c1b          a6           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_6p    b3           c1t          a6           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_7n    b3           c1t          a7           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_7p    b3           c1b          a7           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_8n    b4           c1b          a8           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_8p    b4           c1t          a8           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_9n    b4           c1t          a9           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_9p    b4           c1b          a9           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_10n   b5           c1b          a10          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_10p   b5           c1t          a10          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_11n   b5           c1t          a11          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_11p   b5           c1b          a11          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_12n   b6           c1b          a12          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_12p   b6           c1t          a12          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_13n   b6           c1t          a13          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_13p   b6           c1b          a13          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_14n   b7           c1b          a14          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_14p   b7           c1t          a14          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1_15n   b7           c1t          a15          vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1_15p   b7           c1b          a15          vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
* level 3, c2
xg2_0n    d0           c2b          b0           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_0p    d0           c2t          b0           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_1n    d0           c2t          b1           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_1p    d0           c2b          b1           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_2n    d1           c2b          b2           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_2p    d1           c2t          b2           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_3n    d1           c2t          b3           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_3p    d1           c2b          b3           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_4n    d2           c2b          b4           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_4p    d2           c2t          b4           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_5n    d2           c2t          b5           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_5p    d2           c2b          b5           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_6n    d3           c2b          b6           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_6p    d3           c2t          b6           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2_7n    d3           c2t          b7           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2_7p    d3           c2b          b7           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
* level 4, c3
xg3_0n    e0           c3b          d0           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3_0p    e0           c3t          d0           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg3_1n    e0           c3t          d1           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3_1p    e0           c3b          d1           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg3_2n    e1           c3b          d2           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3_2p    e1           c3t          d2           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg3_3n    e1           c3t          d3           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3_3p    e1           c3b          d3           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
* level 5, c4
xg4_0n    tap          c4b          e0           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg4_0p    tap          c4t          e0           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xg4_1n    tap          c4t          e1           vss  sky130_fd_pr__nfet_01v8      w=1.5 l=0.15       ad=0.435 as=0.435 pd=3.58 ps=3.58
xg4_1p    tap          c4b          e1           vdd  sky130_fd_pr__pfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_a0     a0     vss  2f
cw_a1     a1     vss  2f
cw_a2     a2     vss  2f
cw_a3     a3     vss  2f
cw_a4     a4     vss  2f
cw_a5     a5     vss  2f
cw_a6     a6     vss  2f
cw_a7     a7     vss  2f
cw_a8     a8     vss  2f
cw_a9     a9     vss  2f
cw_a10    a10    vss  2f
cw_a11    a11    vss  2f
cw_a12    a12    vss  2f
cw_a13    a13    vss  2f
cw_a14    a14    vss  2f
cw_a15    a15    vss  2f
cw_b0     b0     vss  2f
cw_b1     b1     vss  2f
cw_b2     b2     vss  2f
cw_b3     b3     vss  2f
cw_b4     b4     vss  2f
cw_b5     b5     vss  2f
cw_b6     b6     vss  2f
cw_b7     b7     vss  2f
cw_d0     d0     vss  2f
cw_d1     d1     vss  2f
cw_d2     d2     vss  2f
cw_d3     d3     vss  2f
cw_e0     e0     vss  2f
cw_e1     e1     vss  2f
cw_tap    tap    vss  10f

.ends ladder
