div58 bench: division ratio at every setting, 400 and 500 MHz
* -----------------------------------------------------------------------------
* div58.sp : ratio and edge regularity with the PFD input as load
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies and reset
* -----------------------------------------------------------------------------
vdiv     vdddiv    0  {vdd}
vdrive   vdddrive  0  {vdd}
vhalf    half      0  {vdd/2}
vrstsrc  rstsrc    0  pwl(0 0 4n 0 4.1n {vdd})
xrstbuf  rstsrc 0 0 vdddrive vdddrive rst_n  sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Clocks through kit buffers and 50 Ohm
* -----------------------------------------------------------------------------
vsrc400  src400  0  pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
vsrc500  src500  0  pulse(0 {vdd} 1n 100p 100p 0.9n  2n)
xdrv400_0  src400 0 0 vdddrive vdddrive drv400_0  sky130_fd_sc_hd__buf_4
rsrc400_0  drv400_0 clk400_0  50
xdrv400_1  src400 0 0 vdddrive vdddrive drv400_1  sky130_fd_sc_hd__buf_4
rsrc400_1  drv400_1 clk400_1  50
xdrv400_2  src400 0 0 vdddrive vdddrive drv400_2  sky130_fd_sc_hd__buf_4
rsrc400_2  drv400_2 clk400_2  50
xdrv400_3  src400 0 0 vdddrive vdddrive drv400_3  sky130_fd_sc_hd__buf_4
rsrc400_3  drv400_3 clk400_3  50
xdrv500_0  src500 0 0 vdddrive vdddrive drv500_0  sky130_fd_sc_hd__buf_4
rsrc500_0  drv500_0 clk500_0  50
xdrv500_1  src500 0 0 vdddrive vdddrive drv500_1  sky130_fd_sc_hd__buf_4
rsrc500_1  drv500_1 clk500_1  50
xdrv500_2  src500 0 0 vdddrive vdddrive drv500_2  sky130_fd_sc_hd__buf_4
rsrc500_2  drv500_2 clk500_2  50
xdrv500_3  src500 0 0 vdddrive vdddrive drv500_3  sky130_fd_sc_hd__buf_4
rsrc500_3  drv500_3 clk500_3  50

* -----------------------------------------------------------------------------
* Dividers at m = 0 to 3, each loaded by the PFD's feedback input
* -----------------------------------------------------------------------------
xdiv400_0  clk400_0 0 0 rst_n fb400_0 vdddiv 0  div58
xpfd400_0  fb400_0 vdddrive rst_n 0 0 vdddrive vdddrive up400_0  sky130_fd_sc_hd__dfrtp_1
xdly400_0  fb400_0 0 0 vdddrive vdddrive fbd400_0  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb400_0  fb400_0 0  10f
xdiv400_1  clk400_1 vdddiv 0 rst_n fb400_1 vdddiv 0  div58
xpfd400_1  fb400_1 vdddrive rst_n 0 0 vdddrive vdddrive up400_1  sky130_fd_sc_hd__dfrtp_1
xdly400_1  fb400_1 0 0 vdddrive vdddrive fbd400_1  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb400_1  fb400_1 0  10f
xdiv400_2  clk400_2 0 vdddiv rst_n fb400_2 vdddiv 0  div58
xpfd400_2  fb400_2 vdddrive rst_n 0 0 vdddrive vdddrive up400_2  sky130_fd_sc_hd__dfrtp_1
xdly400_2  fb400_2 0 0 vdddrive vdddrive fbd400_2  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb400_2  fb400_2 0  10f
xdiv400_3  clk400_3 vdddiv vdddiv rst_n fb400_3 vdddiv 0  div58
xpfd400_3  fb400_3 vdddrive rst_n 0 0 vdddrive vdddrive up400_3  sky130_fd_sc_hd__dfrtp_1
xdly400_3  fb400_3 0 0 vdddrive vdddrive fbd400_3  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb400_3  fb400_3 0  10f

xdiv500_0  clk500_0 0 0 rst_n fb500_0 vdddiv 0  div58
xpfd500_0  fb500_0 vdddrive rst_n 0 0 vdddrive vdddrive up500_0  sky130_fd_sc_hd__dfrtp_1
xdly500_0  fb500_0 0 0 vdddrive vdddrive fbd500_0  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb500_0  fb500_0 0  10f
xdiv500_1  clk500_1 vdddiv 0 rst_n fb500_1 vdddiv 0  div58
xpfd500_1  fb500_1 vdddrive rst_n 0 0 vdddrive vdddrive up500_1  sky130_fd_sc_hd__dfrtp_1
xdly500_1  fb500_1 0 0 vdddrive vdddrive fbd500_1  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb500_1  fb500_1 0  10f
xdiv500_2  clk500_2 0 vdddiv rst_n fb500_2 vdddiv 0  div58
xpfd500_2  fb500_2 vdddrive rst_n 0 0 vdddrive vdddrive up500_2  sky130_fd_sc_hd__dfrtp_1
xdly500_2  fb500_2 0 0 vdddrive vdddrive fbd500_2  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb500_2  fb500_2 0  10f
xdiv500_3  clk500_3 vdddiv vdddiv rst_n fb500_3 vdddiv 0  div58
xpfd500_3  fb500_3 vdddrive rst_n 0 0 vdddrive vdddrive up500_3  sky130_fd_sc_hd__dfrtp_1
xdly500_3  fb500_3 0 0 vdddrive vdddrive fbd500_3  sky130_fd_sc_hd__clkdlybuf4s50_1
cw_fb500_3  fb500_3 0  10f

* -----------------------------------------------------------------------------
* Ratio over two feedback periods
* -----------------------------------------------------------------------------
* Reset ends at 4 ns and every state joins the cycle within five clocks, so counting
* starts at 17 ns. spread is the difference of the two periods in input cycles, so a
* missing or extra edge shows even where the mean comes out right.
.tran 50p 80n
.control
set num_threads=1
run
foreach fin 400 500
  let tin = 1e-6/$fin
  foreach k 0 1 2 3
    meas tran e0 when v(fb{$fin}_{$k})=v(half) rise=1 td=17n
    meas tran e1 when v(fb{$fin}_{$k})=v(half) rise=2 td=17n
    meas tran e2 when v(fb{$fin}_{$k})=v(half) rise=3 td=17n
    let p1 = (e1-e0)/tin
    let p2 = (e2-e1)/tin
    let ratio = (p1+p2)/2
    let spread = abs(p1-p2)
    let ratio_m{$k}_{$fin} = ratio
    print ratio_m{$k}_{$fin}
    let spread_m{$k}_{$fin} = spread
    print spread_m{$k}_{$fin}
  end
end
.endc
.end
