comparator bench: offset by slow ramps, delay, kickback and idle current
* -----------------------------------------------------------------------------
* comparator.sp : offset, delay, kickback and idle current
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.options klu

* -----------------------------------------------------------------------------
* Clock and supplies
* -----------------------------------------------------------------------------
* 50 MHz, high (evaluate) for the first half of each 20 ns cycle from 10 ns
vclksrc   clksrc  0  pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vdrive    vdddrive 0 {vdd}
xclkbuf   clksrc  0 0 vdddrive vdddrive clk sky130_fd_sc_hd__buf_2
vlow      vddlow   0 {vdd}
vmid      vddmid   0 {vdd}
vhigh     vddhigh  0 {vdd}
vdelay    vdddelay 0 {vdd}
vkick     vddkick  0 {vdd}

* -----------------------------------------------------------------------------
* Offset at 0.40, 0.50 and 0.60 VDD
* -----------------------------------------------------------------------------
* inp - inn ramps from -20 to +20 mV over 100 cycles (0.4 mV a decision)
* and back; the trip points of both ramps average out the step and any memory.
.param ramp=20m
.param tramp=2000n
vrlow     inplow   cmlow   pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmlow    cmlow    0  {0.40*vdd}
xlow      inplow cmlow clk outlow vddlow 0        comparator
vrmid     inpmid   cmmid   pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmmid    cmmid    0  {0.50*vdd}
xmid      inpmid cmmid clk outmid vddmid 0        comparator
vrhigh    inphigh  cmhigh  pwl(0 {-ramp} 10n {-ramp} {10n+tramp} {ramp} {10n+2*tramp} {-ramp})
vcmhigh   cmhigh   0  {0.60*vdd}
xhigh     inphigh cmhigh clk outhigh vddhigh 0    comparator

* -----------------------------------------------------------------------------
* Delay: +-5 mV about mid-rail, sign changing every decision
* -----------------------------------------------------------------------------
vddiff    inpdelay cmdelay pulse({-5m} {5m} 5n 100p 100p 19.9n 40n)
vcmdelay  cmdelay  0  {0.50*vdd}
xdelay    inpdelay cmdelay clk outdelay vdddelay 0  comparator
cw_outd   outdelay 0  5f

* -----------------------------------------------------------------------------
* Kickback: charge into each input from ideal sources at mid-rail
* -----------------------------------------------------------------------------
vkp       kpsrc    0  {0.50*vdd + 1m}
vkpsense  kpsrc    kp      0
vkn       knsrc    0  {0.50*vdd}
vknsense  knsrc    kn      0
xkick     kp kn clk outkick vddkick 0    comparator

* -----------------------------------------------------------------------------
* Offset in place: inn on the ladder's tap 15, inp behind the filter
* -----------------------------------------------------------------------------
* inp comes through 40 kOhm, the phase tap's value, and the monitor's filter.
* The ramp spans +-100 mV about the ideal tap 15, since the kick that the
* ladder's output resistance turns into a voltage moves the trip point by
* tens of mV. The offset is read against the ideal tap, which the ladder
* holds within 0.4 mV.
.param ramp_place=100m
vsys      vddsys    0  {vdd}
vladder   vddladder 0  {vdd}
xladsys   vddladder vddladder vddladder vddladder 0 vddladder tapsys vddladder 0    ladder
vcentre   centre    0  {vdd*(0.40 + 0.20*15/31)}
vrsys     rampsys   centre  pwl(0 {-ramp_place} 10n {-ramp_place} {10n+tramp} {ramp_place} {10n+2*tramp} {-ramp_place})
rsys      rampsys   tapin   40k
xfilter   tapin inpsys 0    mon_filter
xsys      inpsys tapsys clk outsys vddsys 0    comparator

* -----------------------------------------------------------------------------
* Idle: clk held low, inputs at mid-rail
* -----------------------------------------------------------------------------
vidle     vddidle  0  {vdd}
vcmidle   cmidle   0  {0.50*vdd}
xidle     cmidle cmidle 0 outidle vddidle 0    comparator

.tran 20p 4020n 0 200p

.control
set num_threads=1
run
let supply = v(vdddrive)[0]
let half = supply/2

* trip points of the rising and falling ramps, in mV of inp - inn; the SR
* latch starts at its midpoint in the operating point and falls either way
* in the first nanoseconds, so the rising trip is taken after 15 ns
let difflow  = v(inplow) - v(cmlow)
let diffmid  = v(inpmid) - v(cmmid)
let diffhigh = v(inphigh) - v(cmhigh)
let diffsys  = v(inpsys) - v(centre)
foreach name low mid high sys
  meas tran tup   when v(out$name)=$&half rise=1 td=15n > /dev/null
  meas tran tdown when v(out$name)=$&half fall=1 td=2010n > /dev/null
  meas tran vup   find diff$name at=tup > /dev/null
  meas tran vdown find diff$name at=tdown > /dev/null
  let offset = (vup + vdown)/2*1e3
  let hysteresis = (vup - vdown)*1e3
  echo "offset_mv_$name = $&offset"
  echo "hysteresis_mv_$name = $&hysteresis"
end

* clk rising at the block's pin to out at half supply, 5 mV overdrive
meas tran tclkr when v(clk)=$&half rise=5 > /dev/null
meas tran toutr when v(outdelay)=$&half rise=1 td=tclkr > /dev/null
meas tran tclkf when v(clk)=$&half rise=6 > /dev/null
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

* charge into inp in the first 0.5 ns of that evaluation, while the latch
* decides, as mV on the filter's 2 pF
let tdecide = teval + 0.5n
meas tran qpdecide integ i(vkpsense) from=teval to=tdecide > /dev/null
meas tran qndecide integ i(vknsense) from=teval to=tdecide > /dev/null
let kick_inp_decide_fc = qpdecide*1e15
let kick_inn_decide_fc = qndecide*1e15
let kick_inp_decide_mv_2pf = qpdecide/2e-12*1e3
print kick_inp_decide_fc kick_inn_decide_fc kick_inp_decide_mv_2pf

* supply current with clk held low, and of one comparator in the second
* half of a reset, nA
meas tran tfall when v(clk)=$&half fall=10 > /dev/null
let tquiet = tfall + 5n
let tend = tfall + 9.5n
meas tran iidle avg i(vmid) from=tquiet to=tend > /dev/null
let reset_current_na = abs(iidle)*1e9
meas tran iheld avg i(vidle) from=3900n to=4000n > /dev/null
let idle_current_na = abs(iheld)*1e9
meas tran ieval avg i(vmid) from=teval to=tnext > /dev/null
let average_current_ua = abs(ieval)*1e6
print idle_current_na reset_current_na average_current_ua
.endc
.end
