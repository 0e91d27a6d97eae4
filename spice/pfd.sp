* -----------------------------------------------------------------------------
* pfd.sp : tristate phase detector with reset delay and window flags
* -----------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb wide wide_fb vdd vss

* -----------------------------------------------------------------------------
* Input receivers
* -----------------------------------------------------------------------------
* fb comes from the divider's small flop with an edge five times slower than
* the reference's, and a flop's clock-to-Q delay grows with its clock edge;
* this cost 35 to 47 ps of static offset. Both inputs get the same receiver,
* so the flops and delay chains see equal edges. Only rising edges count, so
* the first inverter is skewed toward its NMOS: a slow edge crosses its low
* threshold early, which cancels most of its extra delay.

* 4/0.42: a 150 ps edge is 5 ps later than a 27 ps edge at tt, 12 at ss, -4 at ff
xrefinn   refa         ref          vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefinp   refa         ref          vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xrefin2   refa vss vss vdd vdd refi sky130_fd_sc_hd__clkinv_2
* 4/0.42: same receiver as ref
xfbinn    fba          fb           vss          vss  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbinp    fba          fb           vdd          vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xfbin2    fba vss vss vdd vdd fbi sky130_fd_sc_hd__clkinv_2

* -----------------------------------------------------------------------------
* Phase flops
* -----------------------------------------------------------------------------
xflopup   refi vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xflopdn   fbi vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* -----------------------------------------------------------------------------
* Reset path
* -----------------------------------------------------------------------------
* about 250 ps from the later flop to RESET_B, well past the pump's switch
* turn-on; en low holds both flops reset, so the pump stays idle during band
* search
xboth     qup qdn vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1
xdelay    bothb vss vss vdd vdd bothbd sky130_fd_sc_hd__dlymetal6s2s_1
xreset    bothbd en vss vss vdd vdd resetb sky130_fd_sc_hd__and2_1

* -----------------------------------------------------------------------------
* Pump drivers
* -----------------------------------------------------------------------------
* A steering pair must never be off on both sides, or its common node jumps
* and pays the charge back into vctrl. UP and upb fall fast and rise slowly,
* so the PMOS pair crosses low; DN and dnb rise fast and fall slowly, so the
* NMOS pair crosses high. The complement takes a pass gate in place of the
* first inverter, to keep it in step with the true line.

* UP: first inverter at minimum, output 3/2 for a fast fall; the 2 um pull-up
* centers the net charge between ss and ff
xup1n     upa          qup          vss          vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15      ad=0.189 as=0.189 pd=1.88 ps=1.88
xup1p     upa          qup          vdd          vdd  sky130_fd_pr__pfet_01v8      w=1.3 l=0.15       ad=0.377 as=0.377 pd=3.18 ps=3.18
xup2n     up           upa          vss          vss  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xup2p     up           upa          vdd          vdd  sky130_fd_pr__pfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3n     upc          vdd          qup          vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15      ad=0.189 as=0.189 pd=1.88 ps=1.88
xup3p     upc          vss          qup          vdd  sky130_fd_pr__pfet_01v8      w=1.3 l=0.15       ad=0.377 as=0.377 pd=3.18 ps=3.18
xup4n     upb          upc          vss          vss  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58
xup4p     upb          upc          vdd          vdd  sky130_fd_pr__pfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58

* DN: output 0.7/6 for a fast rise
xdn1n     dna          qdn          vss          vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15      ad=0.189 as=0.189 pd=1.88 ps=1.88
xdn1p     dna          qdn          vdd          vdd  sky130_fd_pr__pfet_01v8      w=1.3 l=0.15       ad=0.377 as=0.377 pd=3.18 ps=3.18
xdn2n     dn           dna          vss          vss  sky130_fd_pr__nfet_01v8      w=0.7 l=0.15       ad=0.203 as=0.203 pd=1.98 ps=1.98
xdn2p     dn           dna          vdd          vdd  sky130_fd_pr__pfet_01v8      w=6 l=0.15         ad=1.74 as=1.74 pd=12.6 ps=12.6
xdn3n     dnc          vdd          qdn          vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15      ad=0.189 as=0.189 pd=1.88 ps=1.88
xdn3p     dnc          vss          qdn          vdd  sky130_fd_pr__pfet_01v8      w=1.3 l=0.15       ad=0.377 as=0.377 pd=3.18 ps=3.18
xdn4n     dnb          dnc          vss          vss  sky130_fd_pr__nfet_01v8      w=0.7 l=0.15       ad=0.203 as=0.203 pd=1.98 ps=1.98
xdn4p     dnb          dnc          vdd          vdd  sky130_fd_pr__pfet_01v8      w=6 l=0.15         ad=1.74 as=1.74 pd=12.6 ps=12.6

* -----------------------------------------------------------------------------
* Phase window flags
* -----------------------------------------------------------------------------
* Each flag samples UP or DN about 1.5 ns after its own clock edge: wide on
* ref catches a late feedback edge, wide_fb on fb catches an early one.
xeither   qup qdn vss vss vdd vdd either sky130_fd_sc_hd__or2_1

xrefd1    refi vss vss vdd vdd refd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefd2    refd1 vss vss vdd vdd refd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefd3    refd2 vss vss vdd vdd refd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefd4    refd3 vss vss vdd vdd refd4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwide     refd4 either vss vss vdd vdd wide sky130_fd_sc_hd__dfxtp_1

xfbd1     fbi vss vss vdd vdd fbd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbd2     fbd1 vss vss vdd vdd fbd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbd3     fbd2 vss vss vdd vdd fbd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbd4     fbd3 vss vss vdd vdd fbd4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwidefb   fbd4 either vss vss vdd vdd wide_fb sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_refi    refi    vss  2f
cw_fbi     fbi     vss  2f
cw_qup     qup     vss  2f
cw_qdn     qdn     vss  2f
cw_resetb  resetb  vss  2f

.ends pfd
