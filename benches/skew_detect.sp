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
* Loads: two 40 kOhm taps to filters near 12.5 % of VDD, and wire
* -----------------------------------------------------------------------------
* Filter A's own tap through the mux and one of filter B's eight
vfar   far  0  {0.125*vdd}
xra0   w0  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb0   w0  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra1   w1  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb1   w1  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra2   w2  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb2   w2  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra3   w3  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb3   w3  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra4   w4  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb4   w4  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra5   w5  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb5   w5  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra6   w6  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb6   w6  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xra7   w7  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
xrb7   w7  far  0  sky130_fd_pr__res_high_po_0p35  l=36.4
cw_w0  w0  0  10f
cw_w1  w1  0  10f
cw_w2  w2  0  10f
cw_w3  w3  0  10f
cw_w4  w4  0  10f
cw_w5  w5  0  10f
cw_w6  w6  0  10f
cw_w7  w7  0  10f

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

  * idle: supply, largest swing of any detector node, load on ph0; the supply's mean
  * over a transient also carries the charge that the phases couple onto floating nodes
  alterparam enable = 0
  reset
  tran 1p 7.5n 0 1p
  meas tran supply avg i(vdet) from=$&from to=$&to
  let idle_power_nw = -1e9*supply*$vdd
  print idle_power_nw
  let swing = 0
  foreach k 0 1 2 3 4 5 6 7
    foreach node w{$k} xdet.armed{$k} xdet.armtop{$k} xdet.windowb{$k} xdet.gatemid{$k}
      meas tran top max v($node) from=$&from to=$&to
      meas tran bottom min v($node) from=$&from to=$&to
      if top - bottom > swing
        let swing = top - bottom
      end
    end
  end
  let idle_swing_mv = 1e3*swing
  print idle_swing_mv
  meas tran charge integ i(vmeter) from=$&qfrom to=$&qto
  let idle_input_ff = 1e15*charge/$vdd
  print idle_input_ff

  * leakage alone, every phase held low
  op
  let idle_leakage_nw = -1e9*i(vdet)*$vdd
  print idle_leakage_nw
end
.endc
.end
