phase_buffer bench: duty, delay and power on the ring at 500 and 800 MHz
* -----------------------------------------------------------------------------
* phase_buffer.sp : eight buffers on the ring with their real loads
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.include spice/pll.sp
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supplies, bias and band code
* -----------------------------------------------------------------------------
.param code0=0 code1=0 code2=0 code3=0
vring     vdd_ring  0  {vdd}
vbuf      vdd_buf   0  {vdd}
vload     vdd_load  0  {vdd}
vhalf     half      0  {vdd/2}
ibias     vdd_ring  ibias  20u
rshunt    ibias     0      1meg
vcontrol  vctrl     0  {0.5*vdd}
* the bench starts from the operating point, so no fast start
vfast     fast      0  0
vb0       b0        0  {code0*vdd}
vb1       b1        0  {code1*vdd}
vb2       b2        0  {code2*vdd}
vb3       b3        0  {code3*vdd}

* -----------------------------------------------------------------------------
* Ring with vctrl held at mid-rail
* -----------------------------------------------------------------------------
xv2i   vctrl vtail ibias fast vdd_ring 0  v2i
xring  vtail b0 b1 b2 b3 p0 p1 p2 p3 n0 n1 n2 n3 vdd_ring 0  ring
cw_vtail  vtail  0  30f
.ic v(p0)=1.6 v(n0)=1.0

* -----------------------------------------------------------------------------
* Phase buffers and their bias, wired as in the loop
* -----------------------------------------------------------------------------
xbias  vbn vdd_buf 0  phase_bias
xbuf0  p0 n0 pb0 vbn vdd_buf 0  phase_buffer
xbuf1  p1 n1 pb1 vbn vdd_buf 0  phase_buffer
xbuf2  p2 n2 pb2 vbn vdd_buf 0  phase_buffer
xbuf3  p3 n3 pb3 vbn vdd_buf 0  phase_buffer
xbuf4  n0 p0 pb4 vbn vdd_buf 0  phase_buffer
xbuf5  n1 p1 pb5 vbn vdd_buf 0  phase_buffer
xbuf6  n2 p2 pb6 vbn vdd_buf 0  phase_buffer
xbuf7  n3 p3 pb7 vbn vdd_buf 0  phase_buffer

* -----------------------------------------------------------------------------
* Loads: the trim and after it the retiming flop, monitor tap and skew detector; divider or its dummy
* -----------------------------------------------------------------------------
vdq  dq  0  0
* trims at their reset code, skew mode off
vt00    t00    0  0
vt01    t01    0  0
vt02    t02    0  0
vt03    t03    0  0
vt04    t04    0  0
vt05    t05    0  {vdd}
vt10    t10    0  0
vt11    t11    0  0
vt12    t12    0  0
vt13    t13    0  0
vt14    t14    0  0
vt15    t15    0  {vdd}
vt20    t20    0  0
vt21    t21    0  0
vt22    t22    0  0
vt23    t23    0  0
vt24    t24    0  0
vt25    t25    0  {vdd}
vt30    t30    0  0
vt31    t31    0  0
vt32    t32    0  0
vt33    t33    0  0
vt34    t34    0  0
vt35    t35    0  {vdd}
vt40    t40    0  0
vt41    t41    0  0
vt42    t42    0  0
vt43    t43    0  0
vt44    t44    0  0
vt45    t45    0  {vdd}
vt50    t50    0  0
vt51    t51    0  0
vt52    t52    0  0
vt53    t53    0  0
vt54    t54    0  0
vt55    t55    0  {vdd}
vt60    t60    0  0
vt61    t61    0  0
vt62    t62    0  0
vt63    t63    0  0
vt64    t64    0  0
vt65    t65    0  {vdd}
vt70    t70    0  0
vt71    t71    0  0
vt72    t72    0  0
vt73    t73    0  0
vt74    t74    0  0
vt75    t75    0  {vdd}
vskew_en  skew_en  0  0
xout  pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 dq q0 q1 q2 q3 q4 q5 q6 q7
+     mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+     skew_en w0 w1 w2 w3 w4 w5 w6 w7
+     t00 t01 t02 t03 t04 t05
+     t10 t11 t12 t13 t14 t15
+     t20 t21 t22 t23 t24 t25
+     t30 t31 t32 t33 t34 t35
+     t40 t41 t42 t43 t44 t45
+     t50 t51 t52 t53 t54 t55
+     t60 t61 t62 t63 t64 t65
+     t70 t71 t72 t73 t74 t75
+     vdd_load 0  phase_outputs

* divider on pb0 at N = 16 with the PFD's feedback input as its load
xdiv2   pb0 half2 vdd_load 0  div2
xdiv58  half2 vdd_load vdd_load vdd_load fb vdd_load 0  div58
cw_half2  half2  0  5f
cw_fb     fb     0  10f
xpfdfb  fb vdd_load vdd_load 0 0 vdd_load vdd_load qfb  sky130_fd_sc_hd__dfrtp_1
xdlyfb  fb 0 0 vdd_load vdd_load fbd  sky130_fd_sc_hd__clkdlybuf4s50_1

xdum1  pb1 vdd_load 0  div2_dummy
xdum2  pb2 vdd_load 0  div2_dummy
xdum3  pb3 vdd_load 0  div2_dummy
xdum4  pb4 vdd_load 0  div2_dummy
xdum5  pb5 vdd_load 0  div2_dummy
xdum6  pb6 vdd_load 0  div2_dummy
xdum7  pb7 vdd_load 0  div2_dummy

* -----------------------------------------------------------------------------
* Band search, then one run at each target
* -----------------------------------------------------------------------------
* The band is found MSB first at mid-rail as the logic does it, with short runs; step 0
* measures band 0, step 9 the next code up, and the nearer of the last two is kept. Delays run from the buffer's input crossing
* to its output at VDD/2; skew is pb0 (divider) less the mean of pb1-pb7 (dummies).
.control
set num_threads=1
foreach target 800 500
  set code = 0
  set fcode = 0
  foreach step 0 8 4 2 1 9
    let trial = $code + $step
    if $step = 0
      let trial = 0
    end
    if $step = 9
      let trial = $code + 1
    end
    if trial > 15
      let trial = 15
    end
    let c3 = floor(trial/8)
    let c2 = floor(trial/4) - 2*floor(trial/8)
    let c1 = floor(trial/2) - 2*floor(trial/4)
    let c0 = trial - 2*floor(trial/2)
    alterparam code0 = $&c0
    alterparam code1 = $&c1
    alterparam code2 = $&c2
    alterparam code3 = $&c3
    reset
    * 16 ns: at ss and -40 C band 8 first crosses at 7.4 ns and a 10 ns trial held no
    * second rising crossing
    tran 20p 16n
    let vd = v(p0) - v(n0)
    meas tran ta when vd=0 rise=1 td=5n
    meas tran tb when vd=0 rise=2 td=5n
    let f = 1e-6/(tb - ta)
    if $step = 0
      set fcode = $&f
    end
    if $step = 9
      if abs(f - $target) < abs($fcode - $target)
        set code = $&trial
      end
    end
    if $step > 0
      if $step < 9
        if f > $target
          set code = $&trial
          set fcode = $&f
        end
      end
    end
  end
  let code = $code
  let c3 = floor(code/8)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c0 = code - 2*floor(code/2)
  alterparam code0 = $&c0
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam code3 = $&c3
  reset
  tran 5p 24n
  let d0 = v(p0) - v(n0)
  let d1 = v(p1) - v(n1)
  let d2 = v(p2) - v(n2)
  let d3 = v(p3) - v(n3)
  let d4 = v(n0) - v(p0)
  let d5 = v(n1) - v(p1)
  let d6 = v(n2) - v(p2)
  let d7 = v(n3) - v(p3)
  meas tran ta when d0=0 rise=1 td=14n
  meas tran tb when d0=0 rise=4 td=14n
  let f = 3e-6/(tb - ta)
  let duty_min = 100
  let duty_max = 0
  let rise_sum = 0
  let fall_sum = 0
  foreach k 0 1 2 3 4 5 6 7
    meas tran ti when d{$k}=0 rise=1 td=16n
    meas tran tj when d{$k}=0 fall=1 td=$&ti
    meas tran o0 when v(pb{$k})=v(half) rise=1 td=$&ti
    meas tran o1 when v(pb{$k})=v(half) fall=1 td=$&o0
    meas tran o2 when v(pb{$k})=v(half) rise=1 td=$&o1
    let period = o2 - o0
    let duty = 100*(o1 - o0)/period
    let rise = o0 - ti
    let fall = o1 - tj
    if fall < 0
      let fall = fall + period
    end
    if fall > period
      let fall = fall - period
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    if $k = 0
      let rise0 = rise
      let fall0 = fall
    else
      let rise_sum = rise_sum + rise
      let fall_sum = fall_sum + fall
    end
  end
  let skew_rise = 1e12*(rise0 - rise_sum/7)
  let skew_fall = 1e12*(fall0 - fall_sum/7)
  let delay_rise = 1e12*rise0
  let delay_fall = 1e12*fall0
  meas tran ibuf avg i(vbuf) from=16n to=24n
  meas tran vsup avg v(vdd_buf) from=16n to=24n
  let power = -1e3*ibuf*vsup
  let band_{$target} = $code
  print band_{$target}
  let f_mhz_{$target} = f
  print f_mhz_{$target}
  let duty_min_pct_{$target} = duty_min
  print duty_min_pct_{$target}
  let duty_max_pct_{$target} = duty_max
  print duty_max_pct_{$target}
  let delay_rise_ps_{$target} = delay_rise
  print delay_rise_ps_{$target}
  let delay_fall_ps_{$target} = delay_fall
  print delay_fall_ps_{$target}
  let load_skew_rise_ps_{$target} = skew_rise
  print load_skew_rise_ps_{$target}
  let load_skew_fall_ps_{$target} = skew_fall
  print load_skew_fall_ps_{$target}
  let power_mw_{$target} = power
  print power_mw_{$target}
end
.endc
.end
