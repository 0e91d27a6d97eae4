* -----------------------------------------------------------------------------
* mon_chop.sp : skew-mode dividers, input select and comparator chopper
* -----------------------------------------------------------------------------
.subckt mon_chop filt filt_mean tap skew_en chop inp inn div_mean vdd vss

* -----------------------------------------------------------------------------
* Control complements
* -----------------------------------------------------------------------------
xskewb    skew_en vss vss vdd vdd skew_enb sky130_fd_sc_hd__inv_1
xchopb    chop vss vss vdd vdd chopb sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Dividers to VDD, on in skew mode
* -----------------------------------------------------------------------------
* Each leg is 500 kOhm, so the 62 kOhm source (tap, mux and second section) takes 6 % of the
* signal, and the divided node settles with the filter's slow mode. The shift from a mismatch
* between the legs is a quarter of their difference times VDD less the filter level, so the
* legs are long and 0.69 um wide (690 um2, 0.08 % a leg). The header leaves no current in duty
* mode, and the legs then hang on each filter output with no drop.
xheada    topa         skew_enb     vdd          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopa     topa         div          vss               sky130_fd_pr__res_high_po_0p69 l=1003
xbottoma  div          filt         vss               sky130_fd_pr__res_high_po_0p69 l=1003
xheadb    topb         skew_enb     vdd          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopb     topb         div_mean     vss               sky130_fd_pr__res_high_po_0p69 l=1003
xbottomb  div_mean     filt_mean    vss               sky130_fd_pr__res_high_po_0p69 l=1003

* -----------------------------------------------------------------------------
* Comparator's first side: filter A in duty mode, divided filter A in skew mode
* -----------------------------------------------------------------------------
* Standard NMOS: with skew mode on, the duty gate holds filt near 0.15 VDD against side at
* 0.56 VDD, and a low-threshold one leaked onto the divided node. The skew gate is the copy of
* the ladder's mean gate, so both divided nodes pass the same device.
xdutyn    side         skew_enb     filt         vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xdutyp    side         skew_en      filt         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xskewn    side         skew_en      div          vss  sky130_fd_pr__nfet_01v8      w=1 l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58
xskewp    side         skew_enb     div          vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Chopper: chop high swaps the comparator's inputs
* -----------------------------------------------------------------------------
* Four equal standard gates. With the monitor idle the ladder's tap rests at VDD, and
* low-threshold crossed gates leaked it onto filter A's floating output, which then sat at
* 1.73 V and drew 11.8 uA through the idle comparator at tt. Equal gates on both sides of each
* node cancel the charge that a chop edge moves: with low-threshold straight gates against
* standard crossed ones, it moved the divided difference 1.9 mV behind 265 kOhm.
xstraightpn  inp       chopb        side         vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xstraightpp  inp       chop         side         vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xstraightnn  inn       chopb        tap          vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xstraightnp  inn       chop         tap          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrosspn     inp       chop         tap          vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrosspp     inp       chopb        tap          vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrossnn     inn       chop         side         vss  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossnp     inn       chopb        side         vdd  sky130_fd_pr__pfet_01v8      w=4 l=0.35         ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_side   side   vss  5f
cw_div    div    vss  5f
cw_mean   div_mean  vss  5f
cw_inp    inp    vss  5f
cw_inn    inn    vss  5f
.ends mon_chop
