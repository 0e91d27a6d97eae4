skew_detect bench: window means, duty, power, idle and input load at 800 MHz
* -----------------------------------------------------------------------------
* skew_detect.sp : window means against spacing and duty, power and load
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Phases at 800 MHz
* -----------------------------------------------------------------------------
* Linear edges of 58 ps from rail to rail give 35 ps from 20 to 80 %, the phase buffer's
* edge rate. ph_k rises at (2 + k)/8 of a period; shift_ps moves ph1 alone and duty moves
* every falling edge.
.param period=1.25n edge=58p shift_ps=0 duty=0.5 enable=1
.param high={duty*period - edge}
vsrc0  src0  0  pulse(0 {vdd} {2*period/8}                   {edge} {edge} {high} {period})
vsrc1  ph1   0  pulse(0 {vdd} {3*period/8 + shift_ps*1e-12}  {edge} {edge} {high} {period})
vsrc2  ph2   0  pulse(0 {vdd} {4*period/8}                   {edge} {edge} {high} {period})
vsrc3  ph3   0  pulse(0 {vdd} {5*period/8}                   {edge} {edge} {high} {period})
vsrc4  ph4   0  pulse(0 {vdd} {6*period/8}                   {edge} {edge} {high} {period})
vsrc5  ph5   0  pulse(0 {vdd} {7*period/8}                   {edge} {edge} {high} {period})
vsrc6  ph6   0  pulse(0 {vdd} {8*period/8}                   {edge} {edge} {high} {period})
vsrc7  ph7   0  pulse(0 {vdd} {9*period/8}                   {edge} {edge} {high} {period})
* current into ph0, for its load
vmeter src0  ph0  0

* -----------------------------------------------------------------------------
* Detector, enable and supply
* -----------------------------------------------------------------------------
vdet   vdd_det  0  {vdd}
ven    skew_en  0  {enable*vdd}
xdet   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7 vdd_det 0  skew_detect

* -----------------------------------------------------------------------------
* Loads: the monitor's window tap and mean string, to filters near 12.5 % of VDD
* -----------------------------------------------------------------------------
* As in mon_window: filter A's 40 kOhm tap through the mux, and one of filter B's eight
* strings of eight tap units. The output's wire estimate is in the block.
vfar   far  0  {0.125*vdd}
xra0    w0    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_0  w0      b0_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_1  b0_1    b0_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_2  b0_2    b0_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_3  b0_3    b0_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_4  b0_4    b0_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_5  b0_5    b0_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_6  b0_6    b0_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0_7  b0_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra1    w1    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_0  w1      b1_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_1  b1_1    b1_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_2  b1_2    b1_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_3  b1_3    b1_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_4  b1_4    b1_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_5  b1_5    b1_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_6  b1_6    b1_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1_7  b1_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra2    w2    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_0  w2      b2_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_1  b2_1    b2_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_2  b2_2    b2_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_3  b2_3    b2_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_4  b2_4    b2_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_5  b2_5    b2_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_6  b2_6    b2_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2_7  b2_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra3    w3    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_0  w3      b3_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_1  b3_1    b3_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_2  b3_2    b3_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_3  b3_3    b3_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_4  b3_4    b3_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_5  b3_5    b3_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_6  b3_6    b3_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3_7  b3_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra4    w4    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_0  w4      b4_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_1  b4_1    b4_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_2  b4_2    b4_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_3  b4_3    b4_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_4  b4_4    b4_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_5  b4_5    b4_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_6  b4_6    b4_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4_7  b4_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra5    w5    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_0  w5      b5_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_1  b5_1    b5_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_2  b5_2    b5_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_3  b5_3    b5_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_4  b5_4    b5_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_5  b5_5    b5_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_6  b5_6    b5_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5_7  b5_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra6    w6    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_0  w6      b6_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_1  b6_1    b6_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_2  b6_2    b6_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_3  b6_3    b6_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_4  b6_4    b6_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_5  b6_5    b6_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_6  b6_6    b6_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6_7  b6_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra7    w7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_0  w7      b7_1    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_1  b7_1    b7_2    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_2  b7_2    b7_3    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_3  b7_3    b7_4    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_4  b7_4    b7_5    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_5  b7_5    b7_6    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_6  b7_6    b7_7    0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7_7  b7_7    far     0  sky130_fd_pr__res_high_po_0p35  l=36.4

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Every run is six periods; the detector has no slow node, so periods 3 and 4 are judged.
* A sample's run (the driver sets samples_only to 1) takes the nominal case alone.
.control
set num_threads=1
set samples_only = 0
let t = 1.25e-9
let from = 2*t
let to = 4*t
let eighth = t/8
let qfrom = from + 2*eighth - 50e-12
let qto = from + 2*eighth + 250e-12
let athigh = from + 3*eighth
let atlow = from + 7*eighth

* nominal: window means and pulse widths, supply, load on ph0
alterparam shift_ps = 0
alterparam duty = 0.5
alterparam enable = 1
reset
tran 1p 7.5n 0 1p
meas tran supply_v avg v(vdd_det) from=$&from to=$&to
set vdd = $&supply_v
let level50 = $vdd/2
let level20 = 0.2*$vdd
let level80 = 0.8*$vdd
foreach k 0 1 2 3 4 5 6 7
  meas tran mean avg v(w{$k}) from=$&from to=$&to
  meas tran up when v(w{$k})=$&level50 rise=1 td=$&from
  meas tran down when v(w{$k})=$&level50 fall=1 td=$&up
  let mean_mv_w{$k} = 1e3*mean
  let extra_ps_w{$k} = 1e12*(t*mean/$vdd - eighth)
  let pulse_ps_w{$k} = 1e12*(down - up - eighth)
  print mean_mv_w{$k} extra_ps_w{$k} pulse_ps_w{$k}
end
if $samples_only = 0
  * w0's levels as ph1 starts to rise, the end of the window, and half a period on
  meas tran top find v(w0) at=$&athigh
  meas tran bottom find v(w0) at=$&atlow
  let high_v = top
  let low_mv = 1e3*bottom
  print high_v low_mv
  meas tran supply avg i(vdet) from=$&from to=$&to
  let power_uw = -1e6*supply*$vdd
  print power_uw
  meas tran r20 when v(ph0)=$&level20 rise=1 td=$&from
  meas tran r80 when v(ph0)=$&level80 rise=1 td=$&from
  let edge_ps = 1e12*(r80 - r20)
  print edge_ps
  meas tran charge integ i(vmeter) from=$&qfrom to=$&qto
  let input_ff = 1e15*charge/$vdd
  print input_ff

  * spacing error on ph1: window 0 grows and window 1 shrinks
  let i = 0
  foreach shift -20 -10 -5 5 10 20
    alterparam shift_ps = $shift
    reset
    tran 1p 7.5n 0 1p
    meas tran mean0 avg v(w0) from=$&from to=$&to
    meas tran mean1 avg v(w1) from=$&from to=$&to
    let shift_ps$&i = $shift
    let shift_mean_mv_w0_$&i = 1e3*mean0
    let shift_mean_mv_w1_$&i = 1e3*mean1
    print shift_ps$&i shift_mean_mv_w0_$&i shift_mean_mv_w1_$&i
    let i = i + 1
  end
  alterparam shift_ps = 0

  * duty: every falling edge moved, rising edges held
  foreach percent 47 53
    alterparam duty = $percent/100
    reset
    tran 1p 7.5n 0 1p
    foreach k 0 1 2 3 4 5 6 7
      meas tran mean avg v(w{$k}) from=$&from to=$&to
      let duty{$percent}_mean_mv_w{$k} = 1e3*mean
      print duty{$percent}_mean_mv_w{$k}
    end
  end
  alterparam duty = 0.5

  * idle: supply, largest swing of any detector node and largest distance of its mean from the
  * nearer rail, load on ph0; the supply's mean over a transient also carries the charge that
  * the phases couple onto the held nodes
  alterparam enable = 0
  reset
  tran 1p 7.5n 0 1p
  meas tran supply avg i(vdet) from=$&from to=$&to
  let idle_power_nw = -1e9*supply*$vdd
  print idle_power_nw
  let swing = 0
  let rail = 0
  foreach node xdet.foot w0 xdet.startb0 xdet.stack0 w1 xdet.startb1 xdet.stack1 w2 xdet.startb2 xdet.stack2 w3 xdet.startb3 xdet.stack3 w4 xdet.startb4 xdet.stack4 w5 xdet.startb5 xdet.stack5 w6 xdet.startb6 xdet.stack6 w7 xdet.startb7 xdet.stack7
    meas tran top max v($node) from=$&from to=$&to
    meas tran bottom min v($node) from=$&from to=$&to
    meas tran level avg v($node) from=$&from to=$&to
    if top - bottom > swing
      let swing = top - bottom
    end
    let off = abs(level)
    if abs($vdd - level) < off
      let off = abs($vdd - level)
    end
    if off > rail
      let rail = off
    end
  end
  let idle_swing_mv = 1e3*swing
  let idle_rail_mv = 1e3*rail
  print idle_swing_mv idle_rail_mv
  meas tran charge integ i(vmeter) from=$&qfrom to=$&qto
  let idle_input_ff = 1e15*charge/$vdd
  print idle_input_ff

  * leakage alone, every phase held low, and the same distance from the rails
  op
  let idle_leakage_nw = -1e9*i(vdet)*$vdd
  print idle_leakage_nw
  let rail = 0
  foreach node xdet.foot w0 xdet.startb0 xdet.stack0 w1 xdet.startb1 xdet.stack1 w2 xdet.startb2 xdet.stack2 w3 xdet.startb3 xdet.stack3 w4 xdet.startb4 xdet.stack4 w5 xdet.startb5 xdet.stack5 w6 xdet.startb6 xdet.stack6 w7 xdet.startb7 xdet.stack7
    let off = abs(v($node))
    if abs($vdd - v($node)) < off
      let off = abs($vdd - v($node))
    end
    if off > rail
      let rail = off
    end
  end
  let idle_op_rail_mv = 1e3*rail
  print idle_op_rail_mv
end
.endc
.end
