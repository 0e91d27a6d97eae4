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
* so the loads' drop holds near 0.4 V over process, supply and temperature
xrref     rtop         nbias        vss               sky130_fd_pr__res_high_po_0p35 l=115
* W/L of 4 keeps the tail's saturation voltage near 0.15 V
xmref     nbias        nbias        vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=1            ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbiasoff nbias        enb          vss          vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------
* four times the reference, 40 uA, 20 uA a side when balanced
xmptail   ptail        nbias        vss          vss  sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4      ad=2.32 as=3.48 pd=17.16 ps=25.74
* 16 um2 a device: the kit's 5.46 mV um low-threshold mismatch gives 1.9 mV
* between the two. Low threshold leaves the tail near 0.15 V at 0.40 VDD,
* and still 86 mV at 1.71 V and -40 C on slow devices.
xmpp      outn         inp          ptail        vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1 nf=4      ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpn      outp         inn          ptail        vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1 nf=4      ad=2.32 as=3.48 pd=17.16 ps=25.74
* 20 kOhm, 0.3 to 0.4 V of drop: the latch's pair sees near 1.4 V, and the
* gain divides the latch's offset
xrloadp   vdd          outp         vss               sky130_fd_pr__res_high_po_0p69 l=38
xrloadn   vdd          outn         vss               sky130_fd_pr__res_high_po_0p69 l=38

* -----------------------------------------------------------------------------
* Latch input pair and tail
* -----------------------------------------------------------------------------
* 2 um2 a device: 3.4 mV between the two, under 0.5 mV at the inputs after
* the preamplifier's gain, and a quarter of the first cut's kick charge. The
* kick lands on outp and outn alike, and only the preamplifier's gate-drain
* capacitance carries it back to inp and inn.
xm1       fp           outp         tail         vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2       fn           outn         tail         vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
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
