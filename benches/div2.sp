div2 bench: TSPC divider on a phase buffer at 800 MHz and 1 GHz, div58 as load
* -----------------------------------------------------------------------------
* div2.sp : divide-by-2 ratio, margin and divider power
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vbuf    vdd_buf   0  {vdd}
vdiv2   vdd_div2  0  {vdd}
vdiv58  vdd_div58 0  {vdd}
vload   vdd_load  0  {vdd}
vhalf   half      0  {vdd/2}

* -----------------------------------------------------------------------------
* Ring-shaped phases through the ring's output resistance
* -----------------------------------------------------------------------------
* Each side swings 0.35 V about 1.2 V, as the ring's nodes do at mid-rail.
.param cm=1.2 amp=0.35 rout=3k
bp800   sp800   0  v = cm + amp*sin(2*pi*800e6*time)
bn800   sn800   0  v = cm - amp*sin(2*pi*800e6*time)
bp1000  sp1000  0  v = cm + amp*sin(2*pi*1000e6*time)
bn1000  sn1000  0  v = cm - amp*sin(2*pi*1000e6*time)
rp800   sp800   p800   {rout}
rn800   sn800   n800   {rout}
rp1000  sp1000  p1000  {rout}
rn1000  sn1000  n1000  {rout}

* -----------------------------------------------------------------------------
* Phase buffer, ph0 loads, div2 and div58 at N = 16
* -----------------------------------------------------------------------------
vdq  dq  0  0

xbias800  vbn800 vdd_buf 0  phase_bias
xbuf800   p800 n800 ph800 vbn800 vdd_buf 0  phase_buffer
xq800     ph800 dq 0 0 vdd_load vdd_load q800  sky130_fd_sc_hd__dfxtp_1
xrm800    ph800 mon800 0  sky130_fd_pr__res_high_po_0p35 l=9.1
cw_mon800 mon800 0  10f
cw_ph800  ph800  0  15f
xdiv800   ph800 half800 vdd_div2 0  div2
cw_h800   half800 0  5f
xd58_800  half800 vdd_load vdd_load vdd_load fb800 vdd_div58 0  div58
cw_fb800  fb800 0  10f
xpfd800   fb800 vdd_load vdd_load 0 0 vdd_load vdd_load up800  sky130_fd_sc_hd__dfrtp_1
xdly800   fb800 0 0 vdd_load vdd_load fbd800  sky130_fd_sc_hd__clkdlybuf4s50_1

xbias1000  vbn1000 vdd_load 0  phase_bias
xbuf1000   p1000 n1000 ph1000 vbn1000 vdd_load 0  phase_buffer
xq1000     ph1000 dq 0 0 vdd_load vdd_load q1000  sky130_fd_sc_hd__dfxtp_1
xrm1000    ph1000 mon1000 0  sky130_fd_pr__res_high_po_0p35 l=9.1
cw_mon1000 mon1000 0  10f
cw_ph1000  ph1000  0  15f
xdiv1000   ph1000 half1000 vdd_load 0  div2
cw_h1000   half1000 0  5f
xd58_1000  half1000 vdd_load vdd_load vdd_load fb1000 vdd_load 0  div58
cw_fb1000  fb1000 0  10f
xpfd1000   fb1000 vdd_load vdd_load 0 0 vdd_load vdd_load up1000  sky130_fd_sc_hd__dfrtp_1
xdly1000   fb1000 0 0 vdd_load vdd_load fbd1000  sky130_fd_sc_hd__clkdlybuf4s50_1

* -----------------------------------------------------------------------------
* Ratios and power
* -----------------------------------------------------------------------------
* div2 is judged over eight output periods from 8 ns, the chain over one feedback period.
* Power is the 800 MHz divider chain alone, each block on its own supply.
.tran 10p 60n
.control
set num_threads=1
run
foreach fin 800 1000
  let tin = 1e-6/$fin
  meas tran h0 when v(half{$fin})=v(half) rise=1 td=8n
  meas tran h4 when v(half{$fin})=v(half) rise=5 td=8n
  meas tran h8 when v(half{$fin})=v(half) rise=9 td=8n
  let ratio2 = (h8-h0)/(8*tin)
  let spread2 = abs(h4-h0-(h8-h4))/tin
  meas tran f0 when v(fb{$fin})=v(half) rise=1 td=18n
  meas tran f1 when v(fb{$fin})=v(half) rise=2 td=18n
  let ratio16 = (f1-f0)/tin
  let ratio_div2_{$fin} = ratio2
  print ratio_div2_{$fin}
  let spread_div2_{$fin} = spread2
  print spread_div2_{$fin}
  let ratio_chain_{$fin} = ratio16
  print ratio_chain_{$fin}
end
meas tran idiv2 avg i(vdiv2) from=20n to=60n
meas tran idiv58 avg i(vdiv58) from=20n to=60n
meas tran vsup avg v(vdd_div2) from=20n to=60n
let power_div2 = -1e6*idiv2*vsup
let power_div58 = -1e6*idiv58*vsup
let power_div2_uw_800 = power_div2
print power_div2_uw_800
let power_div58_uw_400 = power_div58
print power_div58_uw_400
.endc
.end
