comparator bench: offset by slow ramps, delay, kickback and currents
* -----------------------------------------------------------------------------
* comparator.sp : offset, offset in place, delay, kickback and currents
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.options klu

* -----------------------------------------------------------------------------
* Clock and supplies
* -----------------------------------------------------------------------------
* 50 MHz, high (evaluate) for the first half of each 20 ns cycle from 10 ns
vclksrc   clksrc   0  pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vdrive    vdddrive 0  {vdd}
xclkbuf   clksrc   0 0 vdddrive vdddrive clk sky130_fd_sc_hd__buf_2
vlow      vddlow   0  {vdd}
vmid      vddmid   0  {vdd}
vhigh     vddhigh  0  {vdd}
vdelay    vdddelay 0  {vdd}
vkick     vddkick  0  {vdd}
vidle     vddidle  0  {vdd}
venabled  vddon    0  {vdd}
vdc       vdddc    0  {vdd}
vplace    vddplace 0  {vdd}
vladder   vddladder 0 {vdd}

* -----------------------------------------------------------------------------
* Offset at 0.40, 0.50 and 0.60 VDD
* -----------------------------------------------------------------------------
* inp - inn ramps from -20 to +20 mV over 100 cycles (0.4 mV a decision)
* and back; the trip points of both ramps average out the step and any memory.
.param ramp=20m
.param tramp=2000n
vrlow     inplow   cmlow   pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmlow    cmlow    0  {0.40*vdd}
xlow      inplow cmlow clk vddlow outlow vddlow 0        comparator
vrmid     inpmid   cmmid   pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmmid    cmmid    0  {0.50*vdd}
xmid      inpmid cmmid clk vddmid outmid vddmid 0        comparator
vrhigh    inphigh  cmhigh  pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmhigh   cmhigh   0  {0.60*vdd}
xhigh     inphigh cmhigh clk vddhigh outhigh vddhigh 0   comparator

* -----------------------------------------------------------------------------
* Offset at the ideal levels of taps 3, 15 and 28, DC inputs
* -----------------------------------------------------------------------------
vrdc3     inpdc3   cmdc3   pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmdc3    cmdc3    0  {vdd*(0.40 + 0.20*3/31)}
xdc3      inpdc3 cmdc3 clk vdddc outdc3 vdddc 0          comparator
vrdc15    inpdc15  cmdc15  pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmdc15   cmdc15   0  {vdd*(0.40 + 0.20*15/31)}
xdc15     inpdc15 cmdc15 clk vdddc outdc15 vdddc 0       comparator
vrdc28    inpdc28  cmdc28  pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmdc28   cmdc28   0  {vdd*(0.40 + 0.20*28/31)}
xdc28     inpdc28 cmdc28 clk vdddc outdc28 vdddc 0       comparator

* -----------------------------------------------------------------------------
* Offset in place: inn on the ladder's taps 3, 15 and 28, inp behind the filter
* -----------------------------------------------------------------------------
* inp comes through 40 kOhm, the phase tap's value, and the monitor's filter,
* ramped about the ideal tap. The offset is read against the ladder's own tap
* in the operating point and the filter's output just before each decision.
vcentre3  centre3  0  {vdd*(0.40 + 0.20*3/31)}
vrplace3  ramp3    centre3  pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
rplace3   ramp3    tapin3   40k
xfilter3  tapin3 inpplace3 0    mon_filter
xladder3  vddladder vddladder 0 0 0 vddladder 0 0 tapplace3 vddladder 0    ladder
xplace3   inpplace3 tapplace3 clk vddplace outplace3 vddplace 0        comparator
vcentre15 centre15 0  {vdd*(0.40 + 0.20*15/31)}
vrplace15 ramp15   centre15 pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
rplace15  ramp15   tapin15  40k
xfilter15 tapin15 inpplace15 0    mon_filter
xladder15 vddladder vddladder vddladder vddladder 0 vddladder 0 0 tapplace15 vddladder 0    ladder
xplace15  inpplace15 tapplace15 clk vddplace outplace15 vddplace 0     comparator
vcentre28 centre28 0  {vdd*(0.40 + 0.20*28/31)}
vrplace28 ramp28   centre28 pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
rplace28  ramp28   tapin28  40k
xfilter28 tapin28 inpplace28 0    mon_filter
xladder28 0 0 vddladder vddladder vddladder vddladder 0 0 tapplace28 vddladder 0    ladder
xplace28  inpplace28 tapplace28 clk vddplace outplace28 vddplace 0     comparator

* -----------------------------------------------------------------------------
* Delay: 1 mV after 100 mV of the other sign
* -----------------------------------------------------------------------------
* The difference changes 10 ns before each decision, as the ladder's code
* does: -100 mV, +1 mV, +100 mV, -1 mV, repeated every 80 ns from 0.
vddiff    inpdelay cmdelay  pwl(0 -100m 19.95n -100m 20.05n 1m 39.95n 1m 40.05n 100m 59.95n 100m 60.05n -1m
+                            79.95n -1m 80.05n -100m 99.95n -100m 100.05n 1m 119.95n 1m 120.05n 100m
+                            139.95n 100m 140.05n -1m 159.95n -1m 160.05n -100m)
vcmdelay  cmdelay  0  {0.50*vdd}
xdelay    inpdelay cmdelay clk vdddelay outdelay vdddelay 0  comparator
cw_outd   outdelay 0  5f

* -----------------------------------------------------------------------------
* Kickback: charge into each input from ideal sources at mid-rail
* -----------------------------------------------------------------------------
vkp       kpsrc    0  {0.50*vdd + 1m}
vkpsense  kpsrc    kp      0
vkn       knsrc    0  {0.50*vdd}
vknsense  knsrc    kn      0
xkick     kp kn clk vddkick outkick vddkick 0    comparator

* -----------------------------------------------------------------------------
* Idle and enabled: clk held low, inputs at mid-rail
* -----------------------------------------------------------------------------
vcmidle   cmidle   0  {0.50*vdd}
xidle     cmidle cmidle 0 0 outidle vddidle 0        comparator
xon       cmidle cmidle 0 vddon outon vddon 0        comparator

.tran 20p 4020n 0 200p

.control
set num_threads=1
run
let supply = v(vdddrive)[0]
let half = supply/2

* Trip points of the rising and falling ramps, in mV of inp - inn, each read
* 50 ps before the clock edge of the deciding cycle. The SR latch starts at
* its midpoint in the operating point, so the rising trip is taken after 15 ns.
let difflow     = v(inplow) - v(cmlow)
let diffmid     = v(inpmid) - v(cmmid)
let diffhigh    = v(inphigh) - v(cmhigh)
let diffdc3     = v(inpdc3) - v(cmdc3)
let diffdc15    = v(inpdc15) - v(cmdc15)
let diffdc28    = v(inpdc28) - v(cmdc28)
let diffplace3  = v(inpplace3) - v(tapplace3)[0]
let diffplace15 = v(inpplace15) - v(tapplace15)[0]
let diffplace28 = v(inpplace28) - v(tapplace28)[0]
foreach name low mid high dc3 dc15 dc28 place3 place15 place28
  meas tran tup   when v(out$name)=$&half rise=1 td=15n > /dev/null
  meas tran tdown when v(out$name)=$&half fall=1 td=2010n > /dev/null
  let edgeup   = 10n + floor((tup - 10n)/20n)*20n - 50p
  let edgedown = 10n + floor((tdown - 10n)/20n)*20n - 50p
  meas tran vup   find diff$name at=edgeup > /dev/null
  meas tran vdown find diff$name at=edgedown > /dev/null
  let offset = (vup + vdown)/2*1e3
  let hysteresis = (vup - vdown)*1e3
  echo "offset_mv_$name = $&offset"
  echo "hysteresis_mv_$name = $&hysteresis"
end

* ladder taps in the operating point against ideal, mV
let tapdeviation3  = (v(tapplace3)[0] - supply*(0.40 + 0.20*3/31))*1e3
let tapdeviation15 = (v(tapplace15)[0] - supply*(0.40 + 0.20*15/31))*1e3
let tapdeviation28 = (v(tapplace28)[0] - supply*(0.40 + 0.20*28/31))*1e3
print tapdeviation3 tapdeviation15 tapdeviation28

* Clock rising at the block's pin to out at half supply, 1 mV after 100 mV of
* the other sign: out rises at the decision of 110 ns and falls at 150 ns.
meas tran tclkr when v(clk)=$&half rise=6 > /dev/null
meas tran toutr when v(outdelay)=$&half rise=1 td=tclkr > /dev/null
meas tran tclkf when v(clk)=$&half rise=8 > /dev/null
meas tran toutf when v(outdelay)=$&half fall=1 td=tclkf > /dev/null
let delay_rise_ps = (toutr - tclkr)*1e12
let delay_fall_ps = (toutf - tclkf)*1e12
print delay_rise_ps delay_fall_ps

* kickback charge over the evaluation of cycle 10 and over the whole cycle, fC
meas tran teval  when v(clk)=$&half rise=10 > /dev/null
meas tran tnext  when v(clk)=$&half rise=11 > /dev/null
let tmid = teval + 9.9n
meas tran qpeval integ i(vkpsense) from=teval to=tmid > /dev/null
meas tran qneval integ i(vknsense) from=teval to=tmid > /dev/null
meas tran qpcycle integ i(vkpsense) from=teval to=tnext > /dev/null
meas tran qncycle integ i(vknsense) from=teval to=tnext > /dev/null
let kick_inp_eval_fc    = qpeval*1e15
let kick_inn_eval_fc    = qneval*1e15
let kick_inp_cycle_fc   = qpcycle*1e15
let kick_inn_cycle_fc   = qncycle*1e15
print kick_inp_eval_fc kick_inn_eval_fc kick_inp_cycle_fc kick_inn_cycle_fc

* charge into each input in the first 0.5 ns of that evaluation, while the
* latch decides
let tdecide = teval + 0.5n
meas tran qpdecide integ i(vkpsense) from=teval to=tdecide > /dev/null
meas tran qndecide integ i(vknsense) from=teval to=tdecide > /dev/null
let kick_inp_decide_fc = qpdecide*1e15
let kick_inn_decide_fc = qndecide*1e15
print kick_inp_decide_fc kick_inn_decide_fc

* Supply current with en and clk low, with en high and clk low, and of one
* clocked comparator over a cycle; nA, uA and uA
meas tran iheld avg i(vidle) from=3900n to=4000n > /dev/null
let idle_current_na = abs(iheld)*1e9
meas tran ion avg i(venabled) from=3900n to=4000n > /dev/null
let enabled_current_ua = abs(ion)*1e6
meas tran ieval avg i(vmid) from=teval to=tnext > /dev/null
let average_current_ua = abs(ieval)*1e6
print idle_current_na enabled_current_ua average_current_ua
.endc
.end
