* -----------------------------------------------------------------------------
* skew_detect.sp : rising-edge window detectors for the deskew
* -----------------------------------------------------------------------------
.subckt skew_detect ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 skew_en w0 w1 w2 w3 w4 w5 w6 w7 vdd vss

* w_k = ph_k and not ph_k+1, so it is high from ph_k's rising edge to ph_k+1's and no
* falling edge moves it. The end input arms the window (armed_k = not ph_k+1), a NAND of
* ph_k and armed_k starts it, and an inverter drives the two 40 kOhm taps. Every phase
* drives one start input and one end input. With skew_en low armed_k is held low, so every
* window gate and output is held, and each phase device sits between a rail and an off
* device: the supply then carries leakage only.

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
* minimum: static in both modes
xnen   skew_enb   skew_en   vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpen   skew_enb   skew_en   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* End inputs, armed_k = not ph_k+1 while skew_en is high
* -----------------------------------------------------------------------------
* The NMOS on ph_k+1 ends the window. Its threshold mismatch against the phase's edge is
* one of the largest terms of the width's sigma, and a kit NMOS of minimum length matches
* far worse below 2 um, so it is 3 um. The pull-up only
* re-arms, 3/8 of a period before the next start, so it is small, with the enable device
* at the rail so that idle arming nodes are left floating low, not pumped from the supply.
* The enable NMOS holds armed_k low when idle and needs no strength.
xna0   armed0     ph1       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae0  armed0     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae0  armtop0    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa0   armed0     ph1       armtop0    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna1   armed1     ph2       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae1  armed1     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae1  armtop1    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa1   armed1     ph2       armtop1    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna2   armed2     ph3       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae2  armed2     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae2  armtop2    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa2   armed2     ph3       armtop2    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna3   armed3     ph4       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae3  armed3     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae3  armtop3    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa3   armed3     ph4       armtop3    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna4   armed4     ph5       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae4  armed4     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae4  armtop4    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa4   armed4     ph5       armtop4    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna5   armed5     ph6       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae5  armed5     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae5  armtop5    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa5   armed5     ph6       armtop5    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna6   armed6     ph7       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae6  armed6     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae6  armtop6    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa6   armed6     ph7       armtop6    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xna7   armed7     ph0       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xnae7  armed7     skew_enb  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpae7  armtop7    skew_enb  vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xpa7   armed7     ph0       armtop7    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Start inputs, windowb_k = not (ph_k and armed_k)
* -----------------------------------------------------------------------------
* The series NMOS start the window: 3 um on ph_k for the same reason as the end input,
* 2.5 um on armed_k so that windowb_k falls fast into the driver, whose PMOS threshold
* then matters less. The ph_k device sits at the rail: idle, its drain floats at ground
* and draws nothing. The PMOS on armed_k ends the window into 5.5 um of driver gate
* (3.5 um); the one on ph_k only keeps windowb_k high between re-arming and the next start.
xnga0  windowb0   armed0    gatemid0   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng0   gatemid0   ph0       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga0  windowb0   armed0    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg0   windowb0   ph0       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga1  windowb1   armed1    gatemid1   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng1   gatemid1   ph1       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga1  windowb1   armed1    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg1   windowb1   ph1       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga2  windowb2   armed2    gatemid2   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng2   gatemid2   ph2       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga2  windowb2   armed2    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg2   windowb2   ph2       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga3  windowb3   armed3    gatemid3   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng3   gatemid3   ph3       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga3  windowb3   armed3    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg3   windowb3   ph3       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga4  windowb4   armed4    gatemid4   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng4   gatemid4   ph4       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga4  windowb4   armed4    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg4   windowb4   ph4       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga5  windowb5   armed5    gatemid5   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng5   gatemid5   ph5       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga5  windowb5   armed5    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg5   windowb5   ph5       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga6  windowb6   armed6    gatemid6   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng6   gatemid6   ph6       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga6  windowb6   armed6    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg6   windowb6   ph6       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xnga7  windowb7   armed7    gatemid7   vss  sky130_fd_pr__nfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58
xng7   gatemid7   ph7       vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xpga7  windowb7   armed7    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xpg7   windowb7   ph7       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* Each drives two 40 kOhm taps near 12.5 % of VDD and 10 fF of wire. The PMOS drops
* about 0.1 V under the taps' 80 uA, the same in all eight, so the gain stays near
* VDD/T; the NMOS sinks the taps' 11 uA and ends the window on windowb_k's rising edge.
xno0   w0         windowb0  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo0   w0         windowb0  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno1   w1         windowb1  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo1   w1         windowb1  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno2   w2         windowb2  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo2   w2         windowb2  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno3   w3         windowb3  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo3   w3         windowb3  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno4   w4         windowb4  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo4   w4         windowb4  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno5   w5         windowb5  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo5   w5         windowb5  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno6   w6         windowb6  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo6   w6         windowb6  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58
xno7   w7         windowb7  vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xpo7   w7         windowb7  vdd        vdd  sky130_fd_pr__pfet_01v8  w=3.5   l=0.15  nf=1  ad=1.015 as=1.015 pd=7.58  ps=7.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_armed0    armed0    vss  0.5f
cw_windowb0  windowb0  vss  0.5f
cw_armed1    armed1    vss  0.5f
cw_windowb1  windowb1  vss  0.5f
cw_armed2    armed2    vss  0.5f
cw_windowb2  windowb2  vss  0.5f
cw_armed3    armed3    vss  0.5f
cw_windowb3  windowb3  vss  0.5f
cw_armed4    armed4    vss  0.5f
cw_windowb4  windowb4  vss  0.5f
cw_armed5    armed5    vss  0.5f
cw_windowb5  windowb5  vss  0.5f
cw_armed6    armed6    vss  0.5f
cw_windowb6  windowb6  vss  0.5f
cw_armed7    armed7    vss  0.5f
cw_windowb7  windowb7  vss  0.5f
cw_skew_enb  skew_enb  vss  4f
.ends skew_detect
