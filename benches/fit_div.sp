div fit: delay of div2 and div58 from ph0 to fb at 800 MHz, N = 16
* -----------------------------------------------------------------------------
* fit_div.sp : divider chain edges on a ring-shaped phase
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vbuf    vdd_buf   0  {vdd}
vdiv    vdd_div   0  {vdd}
vload   vdd_load  0  {vdd}

* -----------------------------------------------------------------------------
* Ring-shaped phase through the ring's output resistance
* -----------------------------------------------------------------------------
* Each side swings 0.35 V about 1.2 V, as the ring's nodes do at mid-rail.
.param cm=1.2 amp=0.35 rout=3k
bp      sp   0  v = cm + amp*sin(2*pi*800e6*time)
bn      sn   0  v = cm - amp*sin(2*pi*800e6*time)
rp      sp   p  {rout}
rn      sn   n  {rout}

* -----------------------------------------------------------------------------
* Phase buffer, ph0 loads, div2 and div58 at N = 16, detector input as load
* -----------------------------------------------------------------------------
vdq     dq  0  0
xbias   vbn vdd_buf 0  phase_bias
xbuf    p n ph0 vbn vdd_buf 0  phase_buffer
xq      ph0 dq 0 0 vdd_load vdd_load q  sky130_fd_sc_hd__dfxtp_1
xrm     ph0 mon 0  sky130_fd_pr__res_high_po_0p35 l=36.4
cw_mon  mon 0  10f
cw_ph0  ph0 0  15f
xdiv2   ph0 half vdd_div 0  div2
cw_half half 0  5f
xdiv58  half vdd_load vdd_load vdd_load fb vdd_div 0  div58
cw_fb   fb 0  10f
xpfd    fb vdd_load vdd_load 0 0 vdd_load vdd_load up  sky130_fd_sc_hd__dfrtp_1
xdly    fb 0 0 vdd_load vdd_load fbd  sky130_fd_sc_hd__clkdlybuf4s50_1

.tran 10p 50n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata div_edges.txt v(ph0) v(half) v(fb)
.endc
.end
