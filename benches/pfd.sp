pfd bench: reset pulse, dead zone, window flags and enable
* -----------------------------------------------------------------------------
* pfd.sp : phase detector with its pump and filter as load
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vpfd    vddpfd    0  {vdd}
vcp     vddcp     0  {vdd}
vdrive  vdddrive  0  {vdd}

* -----------------------------------------------------------------------------
* Clocks through kit buffers and 50 Ohm
* -----------------------------------------------------------------------------
* One reference cycle of 20 ns per row of the fb table, from 2 ns:
*    0  enable low, fb 3 ns late
*    1  enable low, fb 3 ns early
*    2  aligned
*    3  aligned
*    4  fb 50 ps early
*    5  fb 25 ps early
*    6  fb 10 ps early
*    7  fb aligned
*    8  fb 10 ps late
*    9  fb 25 ps late
*   10  fb 50 ps late
*   11  aligned, flags read
*   12  fb 3 ns late
*   13  aligned
*   14  fb 3 ns early
*   15  aligned
*   16  fb 5 ns early
*   17  aligned
vrefsrc  refsrc  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfbsrc   fbsrc   0  pwl(
+ 0 0
+    5.000n 0     5.100n {vdd}    15.000n {vdd}    15.100n 0
+   19.000n 0    19.100n {vdd}    29.000n {vdd}    29.100n 0
+   42.000n 0    42.100n {vdd}    52.000n {vdd}    52.100n 0
+   62.000n 0    62.100n {vdd}    72.000n {vdd}    72.100n 0
+   81.950n 0    82.050n {vdd}    91.950n {vdd}    92.050n 0
+  101.975n 0   102.075n {vdd}   111.975n {vdd}   112.075n 0
+  121.990n 0   122.090n {vdd}   131.990n {vdd}   132.090n 0
+  142.000n 0   142.100n {vdd}   152.000n {vdd}   152.100n 0
+  162.010n 0   162.110n {vdd}   172.010n {vdd}   172.110n 0
+  182.025n 0   182.125n {vdd}   192.025n {vdd}   192.125n 0
+  202.050n 0   202.150n {vdd}   212.050n {vdd}   212.150n 0
+  222.000n 0   222.100n {vdd}   232.000n {vdd}   232.100n 0
+  245.000n 0   245.100n {vdd}   255.000n {vdd}   255.100n 0
+  262.000n 0   262.100n {vdd}   272.000n {vdd}   272.100n 0
+  279.000n 0   279.100n {vdd}   289.000n {vdd}   289.100n 0
+  302.000n 0   302.100n {vdd}   312.000n {vdd}   312.100n 0
+  317.000n 0   317.100n {vdd}   327.000n {vdd}   327.100n 0
+  342.000n 0   342.100n {vdd}   352.000n {vdd}   352.100n 0 )
xrefbuf  refsrc  0 0 vdddrive vdddrive refdrive sky130_fd_sc_hd__buf_2
xfbbuf   fbsrc   0 0 vdddrive vdddrive fbdrive  sky130_fd_sc_hd__buf_2
xlogbuf  refsrc  0 0 vdddrive vdddrive logclk   sky130_fd_sc_hd__buf_2
rref     refdrive  ref  50
rfb      fbdrive   fb   50

vensrc   ensrc   0  pwl(0 0 37.000n 0 37.100n {vdd})
xenbuf   ensrc   0 0 vdddrive vdddrive en sky130_fd_sc_hd__buf_1

* -----------------------------------------------------------------------------
* Phase detector, pump at 100 uA, filter, and the logic's sampling flops
* -----------------------------------------------------------------------------
xpfd     ref fb en up upb dn dnb wide wide_fb vddpfd 0  pfd
xcp      up upb dn dnb vddcp 0 pump vddcp 0             cp
* ammeter for the pump charge
vq       pump vctrl 0
xlpf     vctrl vzero 0                                  lpf
xwide    logclk wide    0 0 vdddrive vdddrive widecap   sky130_fd_sc_hd__dfxtp_1
xwidefb  logclk wide_fb 0 0 vdddrive vdddrive widefbcap sky130_fd_sc_hd__dfxtp_1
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
.tran 5p 362.000n 0 50p

.control
set num_threads=1
run
let half = v(vddpfd)[0]/2

* largest UP and DN level while en is low, in V
meas tran upoff max v(up) from=0 to=37.000n > /dev/null
meas tran dnoff max v(dn) from=0 to=37.000n > /dev/null
let en_low_up_max_v = upoff
let en_low_dn_max_v = dnoff
print en_low_up_max_v en_low_dn_max_v

* UP and DN widths are taken at the flop outputs; the pump drivers shape
* the edges on purpose, so the pump charge is the figure that counts.

* reset pulse: overlap of UP and DN at zero offset, in ps
meas tran upr when v(xpfd.qup)=$&half rise=1 td=141n > /dev/null
meas tran upf when v(xpfd.qup)=$&half fall=1 td=141n > /dev/null
meas tran dnr when v(xpfd.qdn)=$&half rise=1 td=141n > /dev/null
meas tran dnf when v(xpfd.qdn)=$&half fall=1 td=141n > /dev/null
let later = (upr + dnr + abs(upr - dnr))/2
let earlier = (upf + dnf - abs(upf - dnf))/2
let reset_width_ps = (earlier - later)*1e12

* reset delay: later flop output rising to RESET_B falling, in ps
meas tran rbf when v(xpfd.resetb)=$&half fall=1 td=141n > /dev/null
let reset_delay_ps = (rbf - later)*1e12
print reset_width_ps reset_delay_ps

* dead zone: per cycle, UP minus DN width in ps and net pump charge in fC,
* for fb late by -50 to 50 ps (cycles 4 to 10)
let width = vector(7)
let charge = vector(7)
let k = 0
while k < 7
  let from = (74 + 20*k)*1e-9
  let to = from + 20e-9
  meas tran wur when v(xpfd.qup)=$&half rise=1 td=$&from > /dev/null
  meas tran wuf when v(xpfd.qup)=$&half fall=1 td=$&from > /dev/null
  meas tran wdr when v(xpfd.qdn)=$&half rise=1 td=$&from > /dev/null
  meas tran wdf when v(xpfd.qdn)=$&half fall=1 td=$&from > /dev/null
  meas tran wq integ i(vq) from=$&from to=$&to > /dev/null
  let width[k] = ((wuf - wur) - (wdf - wdr))*1e12
  let charge[k] = wq*1e15
  let k = k + 1
end
let dz_width_m50_ps = width[0]
let dz_width_m25_ps = width[1]
let dz_width_m10_ps = width[2]
let dz_width_0_ps = width[3]
let dz_width_p10_ps = width[4]
let dz_width_p25_ps = width[5]
let dz_width_p50_ps = width[6]
let dz_charge_m50_fc = charge[0]
let dz_charge_m25_fc = charge[1]
let dz_charge_m10_fc = charge[2]
let dz_charge_0_fc = charge[3]
let dz_charge_p10_fc = charge[4]
let dz_charge_p25_fc = charge[5]
let dz_charge_p50_fc = charge[6]
print dz_width_m50_ps dz_width_m25_ps dz_width_m10_ps dz_width_0_ps dz_width_p10_ps dz_width_p25_ps dz_width_p50_ps
print dz_charge_m50_fc dz_charge_m25_fc dz_charge_m10_fc dz_charge_0_fc dz_charge_p10_fc dz_charge_p25_fc dz_charge_p50_fc

* dead zone summary: gain over +-50 ps and over +-10 ps in fC/ps, and their
* ratio, which is near 1 when there is no dead zone
let dz_gain_fc_per_ps = (charge[6] - charge[0])/100
let dz_gain_small_fc_per_ps = (charge[4] - charge[2])/20
let dz_gain_ratio = dz_gain_small_fc_per_ps/dz_gain_fc_per_ps
print dz_gain_fc_per_ps dz_gain_small_fc_per_ps dz_gain_ratio

* window flags, read 10 ns after the reference edge, 1 for high
meas tran wza  find v(wide)    at=232n > /dev/null
meas tran wzb  find v(wide_fb) at=232n > /dev/null
meas tran wra  find v(wide)    at=252n > /dev/null
meas tran wrb  find v(wide_fb) at=252n > /dev/null
meas tran wf3a find v(wide)    at=292n > /dev/null
meas tran wf3b find v(wide_fb) at=292n > /dev/null
meas tran wf5a find v(wide)    at=332n > /dev/null
meas tran wf5b find v(wide_fb) at=332n > /dev/null
let wide_aligned          = wza/(2*half)
let wide_fb_aligned       = wzb/(2*half)
let wide_ref_lead_3ns     = wra/(2*half)
let wide_fb_ref_lead_3ns  = wrb/(2*half)
let wide_fb_lead_3ns      = wf3a/(2*half)
let wide_fb_fb_lead_3ns   = wf3b/(2*half)
let wide_fb_lead_5ns      = wf5a/(2*half)
let wide_fb_fb_lead_5ns   = wf5b/(2*half)
print wide_aligned wide_fb_aligned wide_ref_lead_3ns wide_fb_ref_lead_3ns
print wide_fb_lead_3ns wide_fb_fb_lead_3ns wide_fb_lead_5ns wide_fb_fb_lead_5ns

* supply power over the dead-zone cycles, in uW
meas tran ipfd avg i(vpfd) from=74.000n to=214.000n > /dev/null
meas tran icp  avg i(vcp)  from=74.000n to=214.000n > /dev/null
let pfd_power_uw = -ipfd*2*half*1e6
let cp_power_uw = -icp*2*half*1e6
let pfd_cp_power_uw = pfd_power_uw + cp_power_uw
print pfd_power_uw cp_power_uw pfd_cp_power_uw
.endc
.end
