* -----------------------------------------------------------------------------
* comparator.sp : preamplifier, StrongARM latch and SR output latch
* -----------------------------------------------------------------------------
.subckt comparator inp inn clk en out vdd vss

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------
xclkb     clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki     clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Preamplifier bias, on while en is high
* -----------------------------------------------------------------------------
xenb      en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
* L=1: at L=0.15 it leaked 215 nA with en low at ff, 125 C
xmbiason  rtop         enb          vdd          vdd  sky130_fd_pr__pfet_01v8      w=4 l=1            ad=1.16 as=1.16 pd=8.58 ps=8.58
* near 10 uA at tt: (VDD - Vgs) across the same resistor type as the loads,
* so the loads' drop holds near 0.45 V over process, supply and temperature
xrref     rtop         nbias        vss               sky130_fd_pr__res_high_po_0p35 l=115
* W/L of 8, as the tail: the tail stays saturated down to about 0.1 V
xmref     nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8      w=8 l=1 nf=2       ad=1.16 as=2.32 pd=8.58 ps=17.16
xmbiasoff nbias        enb          vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------
* four times the reference, 40 uA, 20 uA a side when balanced
xmptail   ptail        nbias        vss          vss  sky130_fd_pr__nfet_01v8      w=32 l=1 nf=8      ad=4.64 as=5.8 pd=34.32 ps=42.9
* 48 um2 a device of regular threshold: the kit's 3.36 mV um gives 0.69 mV
* between the two, where the low-threshold device's 5.46 mV um needed 125 um2
* and 2.6 times the gate capacitance on the ladder's tap. The tail sits near
* 0.10 V at 0.40 VDD; at 1.71 V and -40 C on slow devices it falls to 42 mV
* and the current to 27 uA, which slows the preamplifier but still decides.
xmpp      outn         inp          ptail        vss  sky130_fd_pr__nfet_01v8      w=48 l=1 nf=8      ad=6.96 as=8.7 pd=50.32 ps=62.9
xmpn      outp         inn          ptail        vss  sky130_fd_pr__nfet_01v8      w=48 l=1 nf=8      ad=6.96 as=8.7 pd=50.32 ps=62.9
* 0.43 to 0.50 V of drop for a gain of 7 to 11, which divides the latch's
* offset. At 1.41 um wide each load's mismatch is 0.2 %, about 0.15 mV at
* the inputs; the latch's pair still sees 1.2 V or more.
xrloadp   vdd          outp         vss               sky130_fd_pr__res_high_po_1p41 l=116
xrloadn   vdd          outn         vss               sky130_fd_pr__res_high_po_1p41 l=116

* -----------------------------------------------------------------------------
* Latch input pair and tail
* -----------------------------------------------------------------------------
* 4 um2 a device: 2.4 mV between the two, about 0.25 mV at the inputs after
* the preamplifier's gain. The kick lands on outp and outn alike, and only
* the preamplifier's gate-drain capacitance carries it back to inp and inn.
* Longer cross-coupled devices (L=1) slowed regeneration so far that xp and
* xn both crossed the inverters' threshold and out glitched.
xm1       fp           outp         tail         vss  sky130_fd_pr__nfet_01v8      w=8 l=0.5 nf=2     ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2       fn           outn         tail         vss  sky130_fd_pr__nfet_01v8      w=8 l=0.5 nf=2     ad=1.16 as=2.32 pd=8.58 ps=17.16
* near 0.2 V across the pair's sources at full current
xmtail    tail         clki         vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------
* L=0.5 cuts their mismatch, which both stages' gain divides before it counts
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
cw_outp   outp  vss  3f
cw_outn   outn  vss  3f
cw_ptail  ptail vss  3f
cw_nbias  nbias vss  3f
cw_clki   clki  vss  4f

.ends comparator
