phase_trim bench: delay per code, duty and added power at 800 MHz
* -----------------------------------------------------------------------------
* phase_trim.sp : one trim between a phase buffer and a phase's loads
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supplies and code
* -----------------------------------------------------------------------------
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
vbuf      vdd_buf      0  {vdd}
vtrim     vdd_trim     0  {vdd}
vload     vdd_load     0  {vdd}
vref      vdd_ref      0  {vdd}
vrefload  vdd_refload  0  {vdd}
vhalf     half         0  {vdd/2}
vt0       t0           0  {c0*vdd}
vt1       t1           0  {c1*vdd}
vt2       t2           0  {c2*vdd}
vt3       t3           0  {c3*vdd}
vt4       t4           0  {c4*vdd}
vt5       t5           0  {c5*vdd}
vdq       dq           0  0

* -----------------------------------------------------------------------------
* Ring phase at 800 MHz into a phase buffer
* -----------------------------------------------------------------------------
* The ring's outputs at tt swing 0.93 to 1.38 V (extracted ring, band 2 near 800 MHz), so a
* sine of that level and swing drives the buffer at every corner.
vp  p  0  sin(1.14 0.22 800meg 0 0 0)
vn  n  0  sin(1.14 0.22 800meg 0 0 180)
xbias  vbn vdd_buf 0  phase_bias
xbuf  p n in vbn vdd_buf 0  phase_buffer

* -----------------------------------------------------------------------------
* Trim and the loads of one phase
* -----------------------------------------------------------------------------
* Retiming flop, monitor tap with its far end at mid-rail as when selected, and two gate
* inputs of the skew detector, estimated as two kit inverters.
xtrim  in out t0 t1 t2 t3 t4 t5 vdd_trim 0  phase_trim
xq     out dq 0 0 vdd_load vdd_load q  sky130_fd_sc_hd__dfxtp_1
xtap   out half 0  phase_tap
xd1    out 0 0 vdd_load vdd_load d1  sky130_fd_sc_hd__inv_1
xd2    out 0 0 vdd_load vdd_load d2  sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Reference: a buffer into the same loads without a trim
* -----------------------------------------------------------------------------
xbiasr  vbnr vdd_ref 0  phase_bias
xbufr  p n ref vbnr vdd_ref 0  phase_buffer
xqr    ref dq 0 0 vdd_refload vdd_refload qr  sky130_fd_sc_hd__dfxtp_1
xtapr  ref half 0  phase_tap
xd1r   ref 0 0 vdd_refload vdd_refload d1r  sky130_fd_sc_hd__inv_1
xd2r   ref 0 0 vdd_refload vdd_refload d2r  sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* One run a code
* -----------------------------------------------------------------------------
* Delays run from the trim's input at VDD/2 to its output at VDD/2, the mean of three
* cycles after 2.5 ns, printed for each code. The added power is that of the buffer, trim
* and loads less that of the reference, at code 32.
* Each tran starts a new plot, so every figure kept across codes is made before the first.
.control
set num_threads=1
let ref_duty = 0
let trim_uw = 0
let added_uw = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let k5 = floor($code/32)
  let k4 = floor($code/16) - 2*floor($code/32)
  let k3 = floor($code/8) - 2*floor($code/16)
  let k2 = floor($code/4) - 2*floor($code/8)
  let k1 = floor($code/2) - 2*floor($code/4)
  let k0 = $code - 2*floor($code/2)
  alterparam c0 = $&k0
  alterparam c1 = $&k1
  alterparam c2 = $&k2
  alterparam c3 = $&k3
  alterparam c4 = $&k4
  alterparam c5 = $&k5
  reset
  tran 1p 7.5n 0 1p
  let rising = 0
  let falling = 0
  let duty = 0
  foreach cycle 0 1 2
    let start = 2.5e-9 + $cycle*1.25e-9
    meas tran in_rise when v(in)=v(half) rise=1 td=$&start
    meas tran in_fall when v(in)=v(half) fall=1 td=$&in_rise
    meas tran out_rise when v(out)=v(half) rise=1 td=$&in_rise
    meas tran out_fall when v(out)=v(half) fall=1 td=$&in_fall
    meas tran out_next when v(out)=v(half) rise=1 td=$&out_fall
    let rising = rising + 1e12*(out_rise - in_rise)/3
    let falling = falling + 1e12*(out_fall - in_fall)/3
    let duty = duty + 100*(out_fall - out_rise)/(out_next - out_rise)/3
  end
  echo "rise_ps_code$code = $&rising"
  echo "fall_ps_code$code = $&falling"
  echo "duty_pct_code$code = $&duty"
  if $code = 32
    meas tran vsup avg v(vdd_trim) from=2.5n to=6.25n
    meas tran i_trim avg i(vtrim) from=2.5n to=6.25n
    meas tran i_buf avg i(vbuf) from=2.5n to=6.25n
    meas tran i_load avg i(vload) from=2.5n to=6.25n
    meas tran i_ref avg i(vref) from=2.5n to=6.25n
    meas tran i_refload avg i(vrefload) from=2.5n to=6.25n
    meas tran ref_rise when v(ref)=v(half) rise=1 td=2.5n
    meas tran ref_fall when v(ref)=v(half) fall=1 td=$&ref_rise
    meas tran ref_next when v(ref)=v(half) rise=1 td=$&ref_fall
    let trim_uw = -1e6*vsup*i_trim
    let added_uw = -1e6*vsup*(i_trim + i_buf + i_load - i_ref - i_refload)
    let ref_duty = 100*(ref_fall - ref_rise)/(ref_next - ref_rise)
  end
end

let untrimmed_duty_pct = ref_duty
print untrimmed_duty_pct
let trim_power_uw = trim_uw
print trim_power_uw
let added_power_uw = added_uw
print added_power_uw
.endc
.end
