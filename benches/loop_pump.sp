glostrobe loop: transistor detector, pump, filter and hold; behavioural oscillator
.include header.spice
.include cells.spice
.include kit.spice
* -----------------------------------------------------------------------------
* loop_pump.sp : first swap from the behavioural loop
* -----------------------------------------------------------------------------
.param ndiv=16 fref=50e6 kvco=200e6 vmid={vdd/2} fpreset={fref*ndiv} fbias=40e6 tstep=0.5n tstop=1.2u

vdd   vdd   0  {vdd}
vtb   vdd_tb 0 {vdd}

* -----------------------------------------------------------------------------
* Reference through a kit buffer and 50 Ohm, stepped by tstep
* -----------------------------------------------------------------------------
vclk  clk_src 0 pulse(0 {vdd} {1/fref-tstep} 100p 100p {0.5/fref-100p} {1/fref})
xdrv  clk_src 0 0 vdd_tb vdd_tb clk_drv sky130_fd_sc_hd__buf_2
rsrc  clk_drv ref 50

* -----------------------------------------------------------------------------
* Transistor blocks
* -----------------------------------------------------------------------------
xpfd  ref fb vdd up upb dn dnb wide wide_fb vdd 0  pfd
xcp   up upb dn dnb 0 vdd vctrl vdd 0              cp
xlpf  vctrl vzero 0                                lpf
xhold 0 0 0 vctrl vzero vdd 0                      vhold

* -----------------------------------------------------------------------------
* Behavioural oscillator and divider with the bias pole
* -----------------------------------------------------------------------------
bvb   vb0 0 v={v(vctrl)}
rb    vb0 vbias 1k
cb    vbias 0 {1/(6.2831853*1k*fbias)}
bosc  0 phase i={fpreset+kvco*(v(vbias)-vmid)}
cph   phase 0 1
bfb   fbi 0 v={vdd/2*(1+tanh(20*sin(6.2831853*(v(phase)/ndiv))))}
xfbb  fbi 0 0 vdd_tb vdd_tb fb sky130_fd_sc_hd__buf_2

.ic v(vctrl)={vmid} v(vzero)={vmid} v(vbias)={vmid} v(phase)=0
.tran 10p {tstop} 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran vctrl_end avg v(vctrl) from=1.0u to=1.2u
wrdata waves.txt v(ref) v(fb) v(vctrl)
.endc
.end
