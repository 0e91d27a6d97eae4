* -----------------------------------------------------------------------------
* ladder.sp : 32-tap res_high_po string, tap switches and skew input
* -----------------------------------------------------------------------------
.subckt ladder c0 c1 c2 c3 c4 en skew_en mean_in tap vdd vss

* -----------------------------------------------------------------------------
* Code bits, true and complement
* -----------------------------------------------------------------------------
xc0b      c0 vss vss vdd vdd c0b sky130_fd_sc_hd__inv_1
xc0t      c0b vss vss vdd vdd c0t sky130_fd_sc_hd__inv_1
xc1b      c1 vss vss vdd vdd c1b sky130_fd_sc_hd__inv_1
xc1t      c1b vss vss vdd vdd c1t sky130_fd_sc_hd__inv_1
xc2b      c2 vss vss vdd vdd c2b sky130_fd_sc_hd__inv_1
xc2t      c2b vss vss vdd vdd c2t sky130_fd_sc_hd__inv_1
xc3b      c3 vss vss vdd vdd c3b sky130_fd_sc_hd__inv_1
xc3t      c3b vss vss vdd vdd c3t sky130_fd_sc_hd__inv_1
* skew_en sets both c4 lines high, which holds all eight high lines low, so no tap is selected
* in skew mode. A fourth input on the high lines' gates slowed every code step.
xc4b      c4 skew_enb vss vss vdd vdd c4b sky130_fd_sc_hd__nand2_1
xc4t      c4b skew_enb vss vss vdd vdd c4t sky130_fd_sc_hd__nand2_1

* -----------------------------------------------------------------------------
* Predecode: c1 c0 to four lines, c4 c3 c2 to eight
* -----------------------------------------------------------------------------
xlow0     c0t c1t vss vss vdd vdd low0 sky130_fd_sc_hd__nor2_1
xlow1     c0b c1t vss vss vdd vdd low1 sky130_fd_sc_hd__nor2_1
xlow2     c0t c1b vss vss vdd vdd low2 sky130_fd_sc_hd__nor2_1
xlow3     c0b c1b vss vss vdd vdd low3 sky130_fd_sc_hd__nor2_1
xhigh0    c2t c3t c4t vss vss vdd vdd high0 sky130_fd_sc_hd__nor3_1
xhigh1    c2b c3t c4t vss vss vdd vdd high1 sky130_fd_sc_hd__nor3_1
xhigh2    c2t c3b c4t vss vss vdd vdd high2 sky130_fd_sc_hd__nor3_1
xhigh3    c2b c3b c4t vss vss vdd vdd high3 sky130_fd_sc_hd__nor3_1
xhigh4    c2t c3t c4b vss vss vdd vdd high4 sky130_fd_sc_hd__nor3_1
xhigh5    c2b c3t c4b vss vss vdd vdd high5 sky130_fd_sc_hd__nor3_1
xhigh6    c2t c3b c4b vss vss vdd vdd high6 sky130_fd_sc_hd__nor3_1
xhigh7    c2b c3b c4b vss vss vdd vdd high7 sky130_fd_sc_hd__nor3_1

* -----------------------------------------------------------------------------
* Tap selects, one high
* -----------------------------------------------------------------------------
xselb0    low0 high0 vss vss vdd vdd selb0 sky130_fd_sc_hd__nand2_1
xsel0     selb0 vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1
xselb1    low1 high0 vss vss vdd vdd selb1 sky130_fd_sc_hd__nand2_1
xsel1     selb1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xselb2    low2 high0 vss vss vdd vdd selb2 sky130_fd_sc_hd__nand2_1
xsel2     selb2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xselb3    low3 high0 vss vss vdd vdd selb3 sky130_fd_sc_hd__nand2_1
xsel3     selb3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
xselb4    low0 high1 vss vss vdd vdd selb4 sky130_fd_sc_hd__nand2_1
xsel4     selb4 vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1
xselb5    low1 high1 vss vss vdd vdd selb5 sky130_fd_sc_hd__nand2_1
xsel5     selb5 vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1
xselb6    low2 high1 vss vss vdd vdd selb6 sky130_fd_sc_hd__nand2_1
xsel6     selb6 vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_1
xselb7    low3 high1 vss vss vdd vdd selb7 sky130_fd_sc_hd__nand2_1
xsel7     selb7 vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_1
xselb8    low0 high2 vss vss vdd vdd selb8 sky130_fd_sc_hd__nand2_1
xsel8     selb8 vss vss vdd vdd sel8 sky130_fd_sc_hd__inv_1
xselb9    low1 high2 vss vss vdd vdd selb9 sky130_fd_sc_hd__nand2_1
xsel9     selb9 vss vss vdd vdd sel9 sky130_fd_sc_hd__inv_1
xselb10   low2 high2 vss vss vdd vdd selb10 sky130_fd_sc_hd__nand2_1
xsel10    selb10 vss vss vdd vdd sel10 sky130_fd_sc_hd__inv_1
xselb11   low3 high2 vss vss vdd vdd selb11 sky130_fd_sc_hd__nand2_1
xsel11    selb11 vss vss vdd vdd sel11 sky130_fd_sc_hd__inv_1
xselb12   low0 high3 vss vss vdd vdd selb12 sky130_fd_sc_hd__nand2_1
xsel12    selb12 vss vss vdd vdd sel12 sky130_fd_sc_hd__inv_1
xselb13   low1 high3 vss vss vdd vdd selb13 sky130_fd_sc_hd__nand2_1
xsel13    selb13 vss vss vdd vdd sel13 sky130_fd_sc_hd__inv_1
xselb14   low2 high3 vss vss vdd vdd selb14 sky130_fd_sc_hd__nand2_1
xsel14    selb14 vss vss vdd vdd sel14 sky130_fd_sc_hd__inv_1
xselb15   low3 high3 vss vss vdd vdd selb15 sky130_fd_sc_hd__nand2_1
xsel15    selb15 vss vss vdd vdd sel15 sky130_fd_sc_hd__inv_1
xselb16   low0 high4 vss vss vdd vdd selb16 sky130_fd_sc_hd__nand2_1
xsel16    selb16 vss vss vdd vdd sel16 sky130_fd_sc_hd__inv_1
xselb17   low1 high4 vss vss vdd vdd selb17 sky130_fd_sc_hd__nand2_1
xsel17    selb17 vss vss vdd vdd sel17 sky130_fd_sc_hd__inv_1
xselb18   low2 high4 vss vss vdd vdd selb18 sky130_fd_sc_hd__nand2_1
xsel18    selb18 vss vss vdd vdd sel18 sky130_fd_sc_hd__inv_1
xselb19   low3 high4 vss vss vdd vdd selb19 sky130_fd_sc_hd__nand2_1
xsel19    selb19 vss vss vdd vdd sel19 sky130_fd_sc_hd__inv_1
xselb20   low0 high5 vss vss vdd vdd selb20 sky130_fd_sc_hd__nand2_1
xsel20    selb20 vss vss vdd vdd sel20 sky130_fd_sc_hd__inv_1
xselb21   low1 high5 vss vss vdd vdd selb21 sky130_fd_sc_hd__nand2_1
xsel21    selb21 vss vss vdd vdd sel21 sky130_fd_sc_hd__inv_1
xselb22   low2 high5 vss vss vdd vdd selb22 sky130_fd_sc_hd__nand2_1
xsel22    selb22 vss vss vdd vdd sel22 sky130_fd_sc_hd__inv_1
xselb23   low3 high5 vss vss vdd vdd selb23 sky130_fd_sc_hd__nand2_1
xsel23    selb23 vss vss vdd vdd sel23 sky130_fd_sc_hd__inv_1
xselb24   low0 high6 vss vss vdd vdd selb24 sky130_fd_sc_hd__nand2_1
xsel24    selb24 vss vss vdd vdd sel24 sky130_fd_sc_hd__inv_1
xselb25   low1 high6 vss vss vdd vdd selb25 sky130_fd_sc_hd__nand2_1
xsel25    selb25 vss vss vdd vdd sel25 sky130_fd_sc_hd__inv_1
xselb26   low2 high6 vss vss vdd vdd selb26 sky130_fd_sc_hd__nand2_1
xsel26    selb26 vss vss vdd vdd sel26 sky130_fd_sc_hd__inv_1
xselb27   low3 high6 vss vss vdd vdd selb27 sky130_fd_sc_hd__nand2_1
xsel27    selb27 vss vss vdd vdd sel27 sky130_fd_sc_hd__inv_1
xselb28   low0 high7 vss vss vdd vdd selb28 sky130_fd_sc_hd__nand2_1
xsel28    selb28 vss vss vdd vdd sel28 sky130_fd_sc_hd__inv_1
xselb29   low1 high7 vss vss vdd vdd selb29 sky130_fd_sc_hd__nand2_1
xsel29    selb29 vss vss vdd vdd sel29 sky130_fd_sc_hd__inv_1
xselb30   low2 high7 vss vss vdd vdd selb30 sky130_fd_sc_hd__nand2_1
xsel30    selb30 vss vss vdd vdd sel30 sky130_fd_sc_hd__inv_1
xselb31   low3 high7 vss vss vdd vdd selb31 sky130_fd_sc_hd__nand2_1
xsel31    selb31 vss vss vdd vdd sel31 sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* en low or skew_en high opens the foot; the string then carries no current and every tap
* rests at VDD
xskewb    skew_en vss vss vdd vdd skew_enb sky130_fd_sc_hd__inv_1
xenb      en skew_enb vss vss vdd vdd enb sky130_fd_sc_hd__nand2_1
xent      enb vss vss vdd vdd ent sky130_fd_sc_hd__inv_4

* -----------------------------------------------------------------------------
* String: 155 equal units, 62 below tap 0 and 62 above tap 31
* -----------------------------------------------------------------------------
* The taps sit at 0.40 to 0.60 VDD. The trimmed phase's edges are near
* symmetric, so the filter's mean of it lies within about 0.15 % of the duty at
* its VDD/2 crossings, under a quarter of a code, and no shift is taken.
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
* Tap switches onto the tap line
* -----------------------------------------------------------------------------
* One switch a tap, not a tree: a tree keeps a path from every tap to one of
* its nodes, which hung about 1 pF on the string and gave it a 4 ns mode that
* every code change excited. Low-threshold gates conduct across 0.40 to 0.60
* VDD, where standard ones had 7 kOhm each. At 1/2 um a switch is 1.7 to
* 4.3 kOhm; wider ones add more to the line's 32 junctions than they save.
xs0n      line         sel0         t0           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0p      line         selb0        t0           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n      line         sel1         t1           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p      line         selb1        t1           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n      line         sel2         t2           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p      line         selb2        t2           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n      line         sel3         t3           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p      line         selb3        t3           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n      line         sel4         t4           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p      line         selb4        t4           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5n      line         sel5         t5           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p      line         selb5        t5           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6n      line         sel6         t6           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p      line         selb6        t6           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7n      line         sel7         t7           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p      line         selb7        t7           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8n      line         sel8         t8           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8p      line         selb8        t8           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9n      line         sel9         t9           vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9p      line         selb9        t9           vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs10n     line         sel10        t10          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10p     line         selb10       t10          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11n     line         sel11        t11          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs11p     line         selb11       t11          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs12n     line         sel12        t12          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs12p     line         selb12       t12          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs13n     line         sel13        t13          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs13p     line         selb13       t13          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs14n     line         sel14        t14          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs14p     line         selb14       t14          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs15n     line         sel15        t15          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15p     line         selb15       t15          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs16n     line         sel16        t16          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs16p     line         selb16       t16          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs17n     line         sel17        t17          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs17p     line         selb17       t17          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs18n     line         sel18        t18          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs18p     line         selb18       t18          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs19n     line         sel19        t19          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs19p     line         selb19       t19          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs20n     line         sel20        t20          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs20p     line         selb20       t20          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs21n     line         sel21        t21          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs21p     line         selb21       t21          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs22n     line         sel22        t22          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs22p     line         selb22       t22          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs23n     line         sel23        t23          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs23p     line         selb23       t23          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs24n     line         sel24        t24          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs24p     line         selb24       t24          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs25n     line         sel25        t25          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs25p     line         selb25       t25          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs26n     line         sel26        t26          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs26p     line         selb26       t26          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs27n     line         sel27        t27          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs27p     line         selb27       t27          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs28n     line         sel28        t28          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs28p     line         selb28       t28          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs29n     line         sel29        t29          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs29p     line         selb29       t29          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs30n     line         sel30        t30          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs30p     line         selb30       t30          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58
xs31n     line         sel31        t31          vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xs31p     line         selb31       t31          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Tap line to the output, and the mean in skew mode
* -----------------------------------------------------------------------------
* With the string powered down every off tap switch sees VDD on its far side, and together they
* leaked 114 nA at tt and 0.9 uA at ss onto a floating line. In skew mode the line is pulled to VDD
* instead, so the tap switches carry nothing and the ladder draws leakage only. The series PMOS
* is standard: at VDD on the line a low-threshold one leaked 3.5 nA at tt onto the divided mean
* behind its 250 kOhm. In duty mode the low-threshold NMOS carries the 0.40 to 0.60 VDD taps.
xseriesn  tap          skew_enb     line         vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xseriesp  tap          skew_en      line         vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
* line pull-up, smallest standard device
xpull     line         skew_enb     vdd          vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* The copy of the monitor's skew gate on the divided filter A. Standard NMOS: in duty mode
* mean_in rests near 0 V, where a low-threshold device leaked onto the tap.
xmeann    tap          skew_en      mean_in      vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeanp    tap          skew_enb     mean_in      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* the tap line runs past all 32 switches
cw_line   line   vss  20f
cw_tap    tap    vss  5f

.ends ladder
