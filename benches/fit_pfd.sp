pfd fit: pulse overlap at zero phase offset
* -----------------------------------------------------------------------------
* fit_pfd.sp : UP and DN overlap with aligned clocks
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
* Aligned clocks through kit buffers and 50 Ohm
* -----------------------------------------------------------------------------
vrefsrc  refsrc  0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfbsrc   fbsrc   0  pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xrefbuf  refsrc  0 0 vdddrive vdddrive refdrive sky130_fd_sc_hd__buf_2
xfbbuf   fbsrc   0 0 vdddrive vdddrive fbdrive  sky130_fd_sc_hd__buf_2
rref     refdrive  ref  50
rfb      fbdrive   fb   50

* -----------------------------------------------------------------------------
* Phase detector with its pump at 100 uA and the filter
* -----------------------------------------------------------------------------
xpfd     ref fb vdddrive up upb dn dnb wide wide_fb vddpfd 0  pfd
xcp      up upb dn dnb vddcp 0 vctrl vddcp 0              cp
xlpf     vctrl vzero 0                                    lpf
cw_up    up     0  5f
cw_upb   upb    0  5f
cw_dn    dn     0  5f
cw_dnb   dnb    0  5f
cw_vctrl vctrl  0  20f

.ic v(vctrl)={vdd/2} v(vzero)={vdd/2}
.option reltol=1e-4 trtol=2
.tran 5p 82n 0 50p

* -----------------------------------------------------------------------------
* Overlap of the flop outputs on the third and fourth edges, in ps
* -----------------------------------------------------------------------------
* The first edge finds the flops in their power-up state, so it is not measured.
.control
set num_threads=1
run
let half = v(vddpfd)[0]/2
let overlap = vector(2)
let k = 0
while k < 2
  let from = (41 + 20*k)*1e-9
  meas tran upr when v(xpfd.qup)=$&half rise=1 td=$&from
  meas tran upf when v(xpfd.qup)=$&half fall=1 td=$&from
  meas tran dnr when v(xpfd.qdn)=$&half rise=1 td=$&from
  meas tran dnf when v(xpfd.qdn)=$&half fall=1 td=$&from
  let later = (upr + dnr + abs(upr - dnr))/2
  let earlier = (upf + dnf - abs(upf - dnf))/2
  let overlap[k] = (earlier - later)*1e12
  let k = k + 1
end
let overlap_a_ps = overlap[0]
let overlap_b_ps = overlap[1]
print overlap_a_ps overlap_b_ps
.endc
.end
