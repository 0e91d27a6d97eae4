ladder bench: taps against ideal, string and power-down current, tap settling, skew input
* -----------------------------------------------------------------------------
* ladder.sp : taps, INL, string current, power-down, settling, skew input
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.options klu

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vladder   vddladder 0 {vdd}
vcmp      vddcmp    0 {vdd}
vdrive    vdddrive  0 {vdd}

* -----------------------------------------------------------------------------
* Code and enable through kit buffers
* -----------------------------------------------------------------------------
* The transient steps the code as the sequencer's first decisions do, one
* step each 40 ns from 20 ns: 0, 16, 24, 20, 18, 17, 31, 0. A second ladder
* takes the DC sweep.
vc0src    c0src  0  pwl(0 0 180n 0 180.1n {vdd} 260n {vdd} 260.1n 0)
vc1src    c1src  0  pwl(0 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0)
vc2src    c2src  0  pwl(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0)
vc3src    c3src  0  pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0)
vc4src    c4src  0  pwl(0 0 20n 0 20.1n {vdd} 260n {vdd} 260.1n 0)
vensrc    ensrc  0  {vdd}
xc0buf    c0src  0 0 vdddrive vdddrive c0 sky130_fd_sc_hd__buf_1
xc1buf    c1src  0 0 vdddrive vdddrive c1 sky130_fd_sc_hd__buf_1
xc2buf    c2src  0 0 vdddrive vdddrive c2 sky130_fd_sc_hd__buf_1
xc3buf    c3src  0 0 vdddrive vdddrive c3 sky130_fd_sc_hd__buf_1
xc4buf    c4src  0 0 vdddrive vdddrive c4 sky130_fd_sc_hd__buf_1
xenbuf    ensrc  0 0 vdddrive vdddrive en sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Ladder into the comparator's inn, comparator enabled and held in reset
* -----------------------------------------------------------------------------
xladder   c0 c1 c2 c3 c4 en 0 0 tap vddladder 0    ladder
vcmpinp   cmpinp  0  {0.50*vdd}
xcmp      cmpinp tap 0 vddcmp cmpout vddcmp 0    comparator

* -----------------------------------------------------------------------------
* Second ladder for the DC sweep and power-down
* -----------------------------------------------------------------------------
vdcsupply vdddc    0  {vdd}
vd0       d0  0  0
vd1       d1  0  0
vd2       d2  0  0
vd3       d3  0  0
vd4       d4  0  0
vden      den 0  {vdd}
vdskew    dskew 0  0
* the divided mean behind the divider's 250 kOhm, at 0 V as filter B rests in duty mode
vdmeansrc dmeansrc 0  0
rdmean    dmeansrc dmean  250k
xdc       d0 d1 d2 d3 d4 den dskew dmean dctap vdddc 0    ladder

.tran 10p 300n 0 50p

.control
set num_threads=1

* settling of each code step into the comparator's input, from the code
* source's edge: last time outside 0.1 mV of the level 1 ns before the next
* step, in ns, and the distance from that level 10 ns after the step, in mV
run
set worstsettle = 0
set worstten = 0
foreach start 20 60 100 140 180 220 260
  let begin = $start*1e-9
  let level = begin + 39e-9
  meas tran final find v(tap) at=level > /dev/null
  let outside = (abs(v(tap) - final) gt 1e-4) * (time ge begin) * (time le level)
  let settle = (vecmax(outside*time) - begin)*1e9
  let tenafter = begin + 10e-9
  meas tran atten find v(tap) at=tenafter > /dev/null
  let distance = abs(atten - final)*1e3
  echo "settle_ns_at_$start = $&settle"
  let worstnow = ($worstsettle + settle + abs($worstsettle - settle))/2
  set worstsettle = "$&worstnow"
  let worstnow = ($worstten + distance + abs($worstten - distance))/2
  set worstten = "$&worstnow"
end
echo "settle_ns = $worstsettle"
echo "residue_10ns_mv = $worstten"

op
let supply = v(vdddc)
let lsb = 0.20*supply/31
set supplyvalue = "$&supply"
set lsbvalue = "$&lsb"

* taps by .op against the string's design, VDD*(62 + k)/155, which is
* 0.40 + 0.20*k/31, in mV and LSB
set worst = 0
set worstcurrent = 0
set first = 0
set last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = $code % 2
  alter vd0 dc = bit*$supplyvalue
  let bit = floor($code/2) % 2
  alter vd1 dc = bit*$supplyvalue
  let bit = floor($code/4) % 2
  alter vd2 dc = bit*$supplyvalue
  let bit = floor($code/8) % 2
  alter vd3 dc = bit*$supplyvalue
  let bit = floor($code/16) % 2
  alter vd4 dc = bit*$supplyvalue
  op
  let ideal = $supplyvalue*(62 + $code)/155
  let deviation = (v(dctap) - ideal)*1e3
  let inl = deviation/($lsbvalue*1e3)
  echo "tap_deviation_mv_$code = $&deviation"
  let worstnow = ($worst + abs(inl) + abs($worst - abs(inl)))/2
  set worst = "$&worstnow"
  let current = abs(i(vdcsupply))*1e6
  let worstnow = ($worstcurrent + current + abs($worstcurrent - current))/2
  set worstcurrent = "$&worstnow"
end
echo "inl_lsb = $worst"
echo "string_current_ua = $worstcurrent"

* the mean gate's off leakage at code 16: the tap with the mean at 0 V against the tap with
* the mean at the tap's own level, in mV
alter vd4 dc = $supplyvalue
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
op
let tapsame = v(dctap)
set tapsamevalue = "$&tapsame"
alter vdmeansrc dc = $tapsamevalue
op
let mean_leak_shift_mv = ($tapsamevalue - v(dctap))*1e3
print mean_leak_shift_mv

* skew mode with en high, as mon_en holds it: string current, and the divided mean's level on
* the tap against its source, moved by the powered-down ladder's leakage through 250 kOhm
alter vdskew dc = $supplyvalue
let meanlevel = 0.5625*$supplyvalue
set meanvalue = "$&meanlevel"
alter vdmeansrc dc = $meanvalue
op
let skew_current_ua = abs(i(vdcsupply))*1e6
let skew_tap_shift_mv = (v(dctap) - $meanvalue)*1e3
print skew_current_ua skew_tap_shift_mv
alter vdskew dc = 0

* power-down: supply current and tap level with en low
alter vden dc = 0
op
let off_current_na = abs(i(vdcsupply))*1e9
let off_tap_pct = 100*v(dctap)/$supplyvalue
print off_current_na off_tap_pct
.endc
.end
