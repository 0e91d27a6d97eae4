vhold bench: settling into the filter, levels, release and leakage
* -----------------------------------------------------------------------------
* vhold.sp : hold source settling on the filter, levels and leakage
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vhold    vddhold   0  {vdd}
vcp      vddcp     0  {vdd}
vdrive   vdddrive  0  {vdd}
vleak    vddleak   0  {vdd}

* -----------------------------------------------------------------------------
* Controls through kit buffers
* -----------------------------------------------------------------------------
* hold rises at 10 ns with the filter at 0 V; select moves mid to low at
* 600 ns, back to mid at 900 ns, mid to high at 1200 ns; hold falls at 1500 ns.
vholdsrc  holdsrc  0  pwl(0 0 10n 0 10.1n {vdd} 1500n {vdd} 1500.1n 0)
vsel0src  sel0src  0  pwl(0 0 600n 0 600.1n {vdd} 900n {vdd} 900.1n 0)
vsel1src  sel1src  0  pwl(0 0 1200n 0 1200.1n {vdd})
xholdbuf  holdsrc  0 0 vdddrive vdddrive hold sky130_fd_sc_hd__buf_1
xsel0buf  sel0src  0 0 vdddrive vdddrive sel0 sky130_fd_sc_hd__buf_1
xsel1buf  sel1src  0 0 vdddrive vdddrive sel1 sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Hold source on the filter, pump present and idle
* -----------------------------------------------------------------------------
xhold    hold sel0 sel1 vctrl vzero vddhold 0        vhold
xlpf     vctrl vzero 0                               lpf
xcp      0 vddcp 0 vddcp vddcp 0 vctrl vddcp 0       cp
cw_vctrl vctrl 0 20f

* -----------------------------------------------------------------------------
* Second hold source, held off, for leakage
* -----------------------------------------------------------------------------
xoff     0 0 0 offctrl offzero vddleak 0             vhold
voffc    offctrl  0  {vdd/2}
voffz    offzero  0  {vdd/2}

.ic v(vctrl)=0 v(vzero)=0
.tran 0.1n 1800n 0 0.5n

.control
set num_threads=1
run
let supply = v(vddhold)[0]
let half = supply/2

* select and hold edges at the block's pins
meas tran tup   when v(hold)=$&half rise=1 > /dev/null
meas tran tlow  when v(sel0)=$&half rise=1 > /dev/null
meas tran tmid  when v(sel0)=$&half fall=1 > /dev/null
meas tran thigh when v(sel1)=$&half rise=1 > /dev/null
meas tran tdown when v(hold)=$&half fall=1 > /dev/null

* final levels, averaged over the last 10 ns before the next edge
meas tran vmid  avg v(vctrl) from=580n  to=590n  > /dev/null
meas tran vlow  avg v(vctrl) from=880n  to=890n  > /dev/null
meas tran vhigh avg v(vctrl) from=1480n to=1490n > /dev/null
meas tran zmid  avg v(vzero) from=580n  to=590n  > /dev/null
meas tran zlow  avg v(vzero) from=880n  to=890n  > /dev/null
meas tran zhigh avg v(vzero) from=1480n to=1490n > /dev/null

* settling: last time outside 5 mV of the final level, from the edge, in ns
let outside = (abs(v(vctrl) - vmid) gt 0.005) * (time ge tup) * (time le 590e-9)
let last = vecmax(outside*time) - tup
let settle_powerup_vctrl_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vzero) - zmid) gt 0.005) * (time ge tup) * (time le 590e-9)
let last = vecmax(outside*time) - tup
let settle_powerup_vzero_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vctrl) - vlow) gt 0.005) * (time ge tlow) * (time le 890e-9)
let last = vecmax(outside*time) - tlow
let settle_low_vctrl_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vzero) - zlow) gt 0.005) * (time ge tlow) * (time le 890e-9)
let last = vecmax(outside*time) - tlow
let settle_low_vzero_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vctrl) - vhigh) gt 0.005) * (time ge thigh) * (time le 1490e-9)
let last = vecmax(outside*time) - thigh
let settle_high_vctrl_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vzero) - zhigh) gt 0.005) * (time ge thigh) * (time le 1490e-9)
let last = vecmax(outside*time) - thigh
let settle_high_vzero_ns = (last + abs(last))/2*1e9
let outside = (abs(v(vctrl) - vmid) gt 0.005) * (time ge tmid) * (time le 1190e-9)
let last = vecmax(outside*time) - tmid
let settle_back_mid_vctrl_ns = (last + abs(last))/2*1e9
print settle_powerup_vctrl_ns settle_powerup_vzero_ns
print settle_low_vctrl_ns settle_low_vzero_ns settle_high_vctrl_ns settle_high_vzero_ns
print settle_back_mid_vctrl_ns

* held levels as a share of VDD, in %
let level_mid_pct  = 100*vmid/supply
let level_low_pct  = 100*vlow/supply
let level_high_pct = 100*vhigh/supply
print level_mid_pct level_low_pct level_high_pct

* release: vctrl 200 ns after hold falls against just before, in mV
meas tran vbefore find v(vctrl) at=1499n > /dev/null
meas tran vafter  find v(vctrl) at=1700n > /dev/null
let release_step_mv = (vafter - vbefore)*1e3

* supply current while holding, in uA
meas tran ihold avg i(vhold) from=1400n to=1490n > /dev/null
let hold_current_ua = -ihold*1e6
print release_step_mv hold_current_ua

* leakage into vctrl and vzero and supply current with hold low, at 0.5 V,
* VDD/2 and VDD-0.5 V, largest magnitude in nA
set low = "0.5"
let level = half
set mid = "$&level"
let level = supply - 0.5
set top = "$&level"
set worstctrl = 0
set worstzero = 0
set worstsupply = 0
foreach level $low $mid $top
  alter voffc dc=$level
  alter voffz dc=$level
  op
  let leakctrl = abs(i(voffc))*1e9
  let leakzero = abs(i(voffz))*1e9
  let worst = ($worstctrl + leakctrl + abs($worstctrl - leakctrl))/2
  set worstctrl = "$&worst"
  let worst = ($worstzero + leakzero + abs($worstzero - leakzero))/2
  set worstzero = "$&worst"
  let supplyleak = abs(i(vleak))*1e9
  let worst = ($worstsupply + supplyleak + abs($worstsupply - supplyleak))/2
  set worstsupply = "$&worst"
end
echo "leak_vctrl_na = $worstctrl"
echo "leak_vzero_na = $worstzero"
echo "off_current_na = $worstsupply"
.endc
.end
