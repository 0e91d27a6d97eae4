glostrobe loop on behavioural blocks
* -----------------------------------------------------------------------------
* loop_behavioural.sp : the loop closed on behavioural blocks
* -----------------------------------------------------------------------------
* Starting point before the transistor blocks and of the two-run form. Not IP.

.param ndiv=16 fref=50e6 icp=100e-6 kvco=200e6 vmid={vdd/2} fpreset={fref*ndiv}
.param rz=8.8k c1=68p c2=1.7p fbias=40e6 tstep=0.5n tstop=1.2u
.param vdd=1.8

* -----------------------------------------------------------------------------
* Reference with a phase step at t = 0
* -----------------------------------------------------------------------------
vref ref 0 pulse(0 {vdd} {tstep} 100p 100p {0.5/fref-100p} {1/fref})

* -----------------------------------------------------------------------------
* PFD
* -----------------------------------------------------------------------------
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup  one dref zero both up   upn flop
adn  one dfb  zero both dn   dnn flop
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
aand [up dn] both and2
.model and2 d_and(rise_delay=250p fall_delay=20p)
ahi one hi
.model hi d_pullup
alo zero lo
.model lo d_pulldown
aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

* -----------------------------------------------------------------------------
* Pump and filter
* -----------------------------------------------------------------------------
bcp 0 vctrl i={icp*(v(vup)-v(vdn))}
r1  vctrl vzero {rz}
cz  vzero 0 {c1} ic={vmid}
cp  vctrl 0 {c2} ic={vmid}

* -----------------------------------------------------------------------------
* Bias pole and oscillator phase in cycles
* -----------------------------------------------------------------------------
bvb vb0 0 v={v(vctrl)}
rb  vb0 vbias 1k
cb  vbias 0 {1/(6.2831853*1k*fbias)} ic={vmid}
bosc 0 phase i={fpreset+kvco*(v(vbias)-vmid)}
cph phase 0 1 ic=0
bfb fb 0 v={vdd/2*(1+tanh(20*sin(6.2831853*(v(phase)/ndiv-0.02))))}

.tran 20p {tstop} 0 50p uic
.control
set num_threads=1
run
meas tran vctrl_end avg v(vctrl) from=1.0u to=1.2u
let tref = 1.2u
echo "done"
wrdata build/loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
