* -----------------------------------------------------------------------------
* comparator.sp : StrongARM latch with an SR output latch
* -----------------------------------------------------------------------------
.subckt comparator inp inn clk out vdd vss

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
xclkb     clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki     clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* 8 um2 a device: the kit's 3.36 mV um threshold mismatch gives 1.8 mV
* between the two, which leaves room for the latch's share under 3 mV.
* Their channels form as the tail closes and draw about 15 fC from each input
* in the first 0.5 ns of evaluation. Both inputs need a low source impedance
* for that charge: through the ladder's 9 kOhm it puts the trip point 69 mV
* below the tap at tt.
xm1       fp           inp          tail         vss  sky130_fd_pr__nfet_01v8      w=8 l=1 nf=2       ad=1.16 as=2.32 pd=8.6 ps=17.2
xm2       fn           inn          tail         vss  sky130_fd_pr__nfet_01v8      w=8 l=1 nf=2       ad=1.16 as=2.32 pd=8.6 ps=17.2
* near 0.2 V across the pair's sources at full current, so low inputs still decide
xmtail    tail         clki         vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
* L=0.5 cuts their mismatch, which the pair's gain divides before it counts
xm3       xp           xn           fp           vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4       xn           xp           fn           vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5       xp           xn           vdd          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6       xn           xp           vdd          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Precharge while clk is low
* -----------------------------------------------------------------------------
xm7       xp           clki         vdd          vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8       xn           clki         vdd          vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9       fp           clki         vdd          vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10      fn           clki         vdd          vdd  sky130_fd_pr__pfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* SR latch
* -----------------------------------------------------------------------------
* Inverters keep the latch's state off xp and xn: a gate of the latch loads
* its input with a capacitance that depends on the other input, which gave
* 2.5 to 10 mV of hysteresis when xp and xn drove it directly.
xsetb     xp vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xresetb   xn vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xq        reset qb vss vss vdd vdd out sky130_fd_sc_hd__nor2_1
xqb       set out vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_fp     fp    vss  2f
cw_fn     fn    vss  2f
cw_xp     xp    vss  3f
cw_xn     xn    vss  3f
cw_tail   tail  vss  3f
cw_clki   clki  vss  4f

.ends comparator
