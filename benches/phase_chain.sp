phase_chain bench: delay of two buffer chains at 800 MHz into their real loads
* -----------------------------------------------------------------------------
* phase_chain.sp : two phase buffers and trims on one bias
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include kit.spice
.include spice/glostrobe.sp

* -----------------------------------------------------------------------------
* Supplies and trim code
* -----------------------------------------------------------------------------
vbuf      vdd_buf   0  {vdd}
vload     vdd_load  0  {vdd}
vhalf     half      0  {vdd/2}
vlow      low       0  0
vhigh     high      0  {vdd}
vdq       dq        0  0

* -----------------------------------------------------------------------------
* Ring phase at 800 MHz into two buffers of opposite phase
* -----------------------------------------------------------------------------
* The ring's outputs at tt swing 0.93 to 1.38 V, so a sine of that level and swing drives the
* buffers; each source has the ring node's output resistance.
vp   ps  0  sin(1.14 0.22 800meg 0 0 0)
vn   ns  0  sin(1.14 0.22 800meg 0 0 180)
rp   ps  p  1k
rn   ns  n  1k
xbias  vbn vdd_buf 0  phase_bias
xbufa  p n ina vbn vdd_buf 0  phase_buffer
xbufb  n p inb vbn vdd_buf 0  phase_buffer

* -----------------------------------------------------------------------------
* Trims at their reset code and the loads of each phase
* -----------------------------------------------------------------------------
* Retiming flop, monitor tap with its far end at mid-rail, and two gate inputs of the skew
* detector, estimated as two kit inverters.
xtrima  ina outa low low low low low high vdd_buf 0  phase_trim
xqa     outa dq 0 0 vdd_load vdd_load qa  sky130_fd_sc_hd__dfxtp_1
xtapa   outa half 0  phase_tap
xd1a    outa 0 0 vdd_load vdd_load d1a  sky130_fd_sc_hd__inv_1
xd2a    outa 0 0 vdd_load vdd_load d2a  sky130_fd_sc_hd__inv_1
xtrimb  inb outb low low low low low high vdd_buf 0  phase_trim
xqb     outb dq 0 0 vdd_load vdd_load qb  sky130_fd_sc_hd__dfxtp_1
xtapb   outb half 0  phase_tap
xd1b    outb 0 0 vdd_load vdd_load d1b  sky130_fd_sc_hd__inv_1
xd2b    outb 0 0 vdd_load vdd_load d2b  sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Delays
* -----------------------------------------------------------------------------
* From the input crossing to the trim's output at VDD/2, the mean of three cycles after 2.3 ns, clear
* of the sources' crossings at whole periods.
.control
set num_threads=1
tran 2p 7.5n 0 2p
let vda = v(p) - v(n)
let vdb = v(n) - v(p)
foreach chain a b
  let rising = 0
  let falling = 0
  let duty = 0
  foreach cycle 0 1 2
    let start = 2.3e-9 + $cycle*1.25e-9
    meas tran in_rise when vd{$chain}=0 rise=1 td=$&start
    meas tran in_fall when vd{$chain}=0 fall=1 td=$&in_rise
    meas tran out_rise when v(out{$chain})=v(half) rise=1 td=$&in_rise
    meas tran out_fall when v(out{$chain})=v(half) fall=1 td=$&in_fall
    meas tran out_next when v(out{$chain})=v(half) rise=1 td=$&out_fall
    let rising = rising + 1e12*(out_rise - in_rise)/3
    let falling = falling + 1e12*(out_fall - in_fall)/3
    let duty = duty + 100*(out_fall - out_rise)/(out_next - out_rise)/3
  end
  echo "rise_ps_{$chain} = $&rising"
  echo "fall_ps_{$chain} = $&falling"
  echo "duty_pct_{$chain} = $&duty"
end
.endc
.end
