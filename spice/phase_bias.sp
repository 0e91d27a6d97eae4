* -----------------------------------------------------------------------------
* phase_bias.sp : common-mode bias shared by the phase buffers
* -----------------------------------------------------------------------------
.subckt phase_bias vbn vdd vss

* -----------------------------------------------------------------------------
* Ring crossing level
* -----------------------------------------------------------------------------
* Low-threshold diode as on the ring's loads, within 10 mV of the ring's crossing level at
* ss and -40 C, where the buffers' tails have least voltage; up to 0.2 V above it when hot.
xpc   ring ring vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd   ring vss  vss  sky130_fd_pr__res_high_po_0p35  l=196

* -----------------------------------------------------------------------------
* Inverter threshold
* -----------------------------------------------------------------------------
* quarter of the buffer's inverter at its own lengths, input tied to output; the PMOS a little
* narrower puts the quarter's threshold within -4 to +20 mV of the full inverter's
xni   trip trip vss  vss  sky130_fd_pr__nfet_01v8  w=0.88 l=0.3   nf=1  ad=0.26  as=0.26  pd=2.34  ps=2.34
xpi   trip trip vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.87 l=0.15  nf=1  ad=0.25  as=0.25  pd=2.32  ps=2.32

* -----------------------------------------------------------------------------
* One pair side at 1/16 of the pair's current
* -----------------------------------------------------------------------------
* Eight loads in series and devices at 1/8 of one side's width give the buffer's common mode
* at cmr. The pair device's gate on the ring level puts the buffer's tail voltage on xtr.
xr1   vdd  r1   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr2   r1   r2   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr3   r2   r3   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr4   r3   r4   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr5   r4   r5   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr6   r5   r6   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr7   r6   r7   vss  sky130_fd_pr__res_high_po_1p41  l=49
xr8   r7   cmr  vss  sky130_fd_pr__res_high_po_1p41  l=49
xmr   cmr  ring sr   vss  sky130_fd_pr__nfet_01v8  w=0.75 l=0.3   nf=1  ad=0.22  as=0.22  pd=2.08  ps=2.08
xtr   sr   gr   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.72 l=0.5   nf=1  ad=0.5   as=0.5   pd=4.02  ps=4.02
* Half the buffer's shift sink through twice its sense resistance gives the same shift. One
* finger of the buffer's sink, on twice its source resistor, draws exactly half its current.
xrc   cmr  gr   vss  sky130_fd_pr__res_high_po_0p35  l=196
xls   gr   vbn  ls   vss  sky130_fd_pr__nfet_01v8  w=6    l=4     nf=1  ad=1.74  as=1.74  pd=12.58 ps=12.58
xrl   ls   vss  vss  sky130_fd_pr__res_high_po_0p35  l=196

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------
* Low-threshold PMOS inputs, which sit at 0.75 to 0.9 V. A common mode above the threshold
* lowers vbn, so less sink current raises the tail gates.
xpt   tail ring vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1     nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpa   vbn  cmr  tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xpb   dm   trip tail vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xna   vbn  dm   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=2     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnb   dm   dm   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=2     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* 0.45 pF of MIM holds vbn against the eight tails' kicks and sets the loop's dominant pole
xcb   vbn  vss  sky130_fd_pr__cap_mim_m3_1  w=15 l=15
.ends phase_bias
