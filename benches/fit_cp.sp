cp fit: up and down currents over the control window
* -----------------------------------------------------------------------------
* fit_cp.sp : static pump currents at every setting against vctrl
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice

* -----------------------------------------------------------------------------
* Supplies and the swept output
* -----------------------------------------------------------------------------
vdd      vdd    0  {vdd}
vhigh    high   0  {vdd}
vsweep   out    0  {vdd/2}

* -----------------------------------------------------------------------------
* One pump a setting and direction, each output through its own ammeter
* -----------------------------------------------------------------------------
xup00    high 0 0 high  0    0     oup00  vdd 0  cp
xdn00    0 high high 0  0    0     odn00  vdd 0  cp
xup01    high 0 0 high  high 0     oup01  vdd 0  cp
xdn01    0 high high 0  high 0     odn01  vdd 0  cp
xup10    high 0 0 high  0    high  oup10  vdd 0  cp
xdn10    0 high high 0  0    high  odn10  vdd 0  cp
vmup00   oup00  out  0
vmdn00   odn00  out  0
vmup01   oup01  out  0
vmdn01   odn01  out  0
vmup10   oup10  out  0
vmdn10   odn10  out  0

* -----------------------------------------------------------------------------
* Sweep over 0.25 to 0.75 of the supply
* -----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let low = 0.25*v(high)
let top = 0.75*v(high)
let step = (top - low)/20
set low = "$&low"
set top = "$&top"
set step = "$&step"
dc vsweep $low $top $step
let up00 = i(vmup00)
let dn00 = -i(vmdn00)
let up01 = i(vmup01)
let dn01 = -i(vmdn01)
let up10 = i(vmup10)
let dn10 = -i(vmdn10)
wrdata cp_currents.txt up00 dn00 up01 dn01 up10 dn10
.endc
.end
