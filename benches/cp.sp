cp bench: currents, mismatch, compliance, leakage and pulsed charge
* -----------------------------------------------------------------------------
* cp.sp : charge pump sweeps and pulsed charge into the filter
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Static pump
* -----------------------------------------------------------------------------
* Its inputs are set per sweep: UP on, DN on, both off. The output is held
* by a DC source in place of the filter.
vdd      vdd    0  {vdd}
vsel0    sel0   0  0
vsel1    sel1   0  0
vup      sup    0  0
vupb     supb   0  {vdd}
vdn      sdn    0  0
vdnb     sdnb   0  {vdd}
xstatic  sup supb sdn sdnb sel0 sel1 out vdd 0  cp
vout     out    0  {vdd/2}

* -----------------------------------------------------------------------------
* Pulsed pump: phase detector from kit-buffered clocks, pump into the filter
* -----------------------------------------------------------------------------
* One reference cycle of 20 ns per row of the fb table, from 2 ns:
*    0  aligned
*    1  aligned
*    2  aligned
*    3  aligned
*    4  fb 1 ns early
*    5  fb 1 ns early
*    6  fb 1 ns early
*    7  aligned
*    8  fb 1 ns late
*    9  fb 1 ns late
*   10  fb 1 ns late
*   11  aligned
vpulse   vddp  0  {vdd}
vrefsrc  refsrc  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfbsrc   fbsrc   0  pwl(
+ 0 0
+    2.000n 0     2.100n {vdd}    12.000n {vdd}    12.100n 0
+   22.000n 0    22.100n {vdd}    32.000n {vdd}    32.100n 0
+   42.000n 0    42.100n {vdd}    52.000n {vdd}    52.100n 0
+   62.000n 0    62.100n {vdd}    72.000n {vdd}    72.100n 0
+   81.000n 0    81.100n {vdd}    91.000n {vdd}    91.100n 0
+  101.000n 0   101.100n {vdd}   111.000n {vdd}   111.100n 0
+  121.000n 0   121.100n {vdd}   131.000n {vdd}   131.100n 0
+  142.000n 0   142.100n {vdd}   152.000n {vdd}   152.100n 0
+  163.000n 0   163.100n {vdd}   173.000n {vdd}   173.100n 0
+  183.000n 0   183.100n {vdd}   193.000n {vdd}   193.100n 0
+  203.000n 0   203.100n {vdd}   213.000n {vdd}   213.100n 0
+  222.000n 0   222.100n {vdd}   232.000n {vdd}   232.100n 0 )
xrefbuf  refsrc  0 0 vddp vddp refdrive sky130_fd_sc_hd__buf_2
xfbbuf   fbsrc   0 0 vddp vddp fbdrive  sky130_fd_sc_hd__buf_2
rref     refdrive ref 50
rfb      fbdrive  fb  50
xpfd     ref fb vddp up upb dn dnb wide wide_fb vddp 0  pfd
xcp      up upb dn dnb vddp 0 pump vddp 0              cp
* ammeter for the pump charge
vq       pump vctrl 0
xlpf     vctrl vzero 0                                 lpf
cw_up    up     0  5f
cw_upb   upb    0  5f
cw_dn    dn     0  5f
cw_dnb   dnb    0  5f
cw_vctrl vctrl  0  20f

.ic v(vctrl)={vdd/2} v(vzero)={vdd/2}
* Tight reltol keeps the pump charge within 0.05 fC at 50 ps steps.
* minbreak merges PWL corners closer than 10 fs, which otherwise stall the
* step control.
.option reltol=1e-4 trtol=2 minbreak=1e-14
.tran 5p 242.000n 0 50p

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Static sweeps over the compliance window, 0.5 V to VDD-0.5 V
* -----------------------------------------------------------------------------
* The sweeps run before the transient. After it, ngspice's DC solution of the
* pump's reference converged falsely (e1 at 42 mV with its source full on),
* a state that a transient leaves at once.
op
let supply = v(vddp)
set high = "$&supply"
let top = supply - 0.5
let step = (supply - 1)/40
set top = "$&top"
set step = "$&step"
set worstmismatch = 0
set worstleak = 0
foreach code 00 01 10 11
  if $code = 00
    alter vsel0 dc=0
    alter vsel1 dc=0
  end
  if $code = 01
    alter vsel0 dc=$high
    alter vsel1 dc=0
  end
  if $code = 10
    alter vsel0 dc=0
    alter vsel1 dc=$high
  end
  if $code = 11
    alter vsel0 dc=$high
    alter vsel1 dc=$high
  end

  alter vup dc=$high
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$high
  dc vout 0.5 $top $step
  let iup = i(vout)*1e6
  set upplot = $curplot

  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  dc vout 0.5 $top $step
  let idn = -i(vout)*1e6
  set dnplot = $curplot

  alter vdn dc=0
  alter vdnb dc=$high
  dc vout 0.5 $top $step
  let leak = abs(i(vout))*1e9
  let iup = {$upplot}.iup
  let idn = {$dnplot}.idn

  * at each setting: UP and DN current at mid-rail in uA, largest up/down
  * mismatch over the window in %, spread of each current over it in %,
  * and largest leakage with both off in nA
  let up_mid = iup[20]
  let dn_mid = idn[20]
  let mismatch = vecmax(abs(200*(iup - idn)/(iup + idn)))
  let up_spread = 100*(vecmax(iup) - vecmin(iup))/up_mid
  let dn_spread = 100*(vecmax(idn) - vecmin(idn))/dn_mid
  let leak_max = vecmax(leak)
  echo "icp_up_isel{$code}_ua = $&up_mid"
  echo "icp_dn_isel{$code}_ua = $&dn_mid"
  echo "mismatch_isel{$code}_pct = $&mismatch"
  echo "spread_up_isel{$code}_pct = $&up_spread"
  echo "spread_dn_isel{$code}_pct = $&dn_spread"
  echo "leak_isel{$code}_na = $&leak_max"
  let worst = ($worstmismatch + mismatch + abs($worstmismatch - mismatch))/2
  set worstmismatch = "$&worst"
  let worst = ($worstleak + leak_max + abs($worstleak - leak_max))/2
  set worstleak = "$&worst"
end

* worst mismatch over settings and window in %, worst leakage in nA
echo "mismatch_max_pct = $worstmismatch"
echo "leak_max_na = $worstleak"

* -----------------------------------------------------------------------------
* Pulsed operation at mid-rail
* -----------------------------------------------------------------------------
run

* net charge per cycle at zero offset, in fC (switch charge and mismatch)
meas tran qz0 integ i(vq) from=14n to=34n > /dev/null
meas tran qz1 integ i(vq) from=34n to=54n > /dev/null
meas tran qz2 integ i(vq) from=54n to=74n > /dev/null
let pump_zero_charge_fc = (qz0 + qz1 + qz2)/3*1e15

* charge per cycle with fb 1 ns early and 1 ns late, in fC; about Icp x 1 ns
meas tran qe integ i(vq) from=74n to=134n > /dev/null
meas tran ql integ i(vq) from=154n to=214n > /dev/null
let pump_fb_early_charge_fc = qe/3*1e15
let pump_fb_late_charge_fc = ql/3*1e15

* change of the integrating node vzero over the three early and the three
* late cycles, in mV; about the charge over C1 + C2
meas tran ve0 find v(vzero) at=74n > /dev/null
meas tran ve1 find v(vzero) at=134n > /dev/null
meas tran vl0 find v(vzero) at=154n > /dev/null
meas tran vl1 find v(vzero) at=214n > /dev/null
let pump_fb_early_step_mv = (ve1 - ve0)*1e3
let pump_fb_late_step_mv = (vl1 - vl0)*1e3

* ripple on vctrl over an aligned cycle, peak to peak in mV
meas tran rmax max v(vctrl) from=34n to=54n > /dev/null
meas tran rmin min v(vctrl) from=34n to=54n > /dev/null
let pump_zero_ripple_mv = (rmax - rmin)*1e3
print pump_zero_charge_fc pump_zero_ripple_mv
print pump_fb_early_charge_fc pump_fb_late_charge_fc
print pump_fb_early_step_mv pump_fb_late_step_mv

.endc
.end
