* -----------------------------------------------------------------------------
* div58.sp : programmable divide-by-5 to 8 of kit cells
* -----------------------------------------------------------------------------
.subckt div58 clk m0 m1 rst_n fb vdd vss

* -----------------------------------------------------------------------------
* Shift register
* -----------------------------------------------------------------------------
* Every state of all four flops enters the single cycle of length M within five
* clocks, so a change of m needs no reset.
xq0   clk  d0  rst_n vss vss vdd vdd q0 q0n  sky130_fd_sc_hd__dfrbp_1
xq1   clk  q0  rst_n vss vss vdd vdd q1      sky130_fd_sc_hd__dfrtp_1
xq2   clk  q1  rst_n vss vss vdd vdd q2      sky130_fd_sc_hd__dfrtp_1
xq3   clk  q2  rst_n vss vss vdd vdd q3      sky130_fd_sc_hd__dfrtp_1

* -----------------------------------------------------------------------------
* Feedback: d0 = not(a and b)
* -----------------------------------------------------------------------------
*   a = m1 ? q3 : q2
*   b = (m1 ? q2 : q1) or (m0 and not q0)
xm1n  m1   vss vss vdd vdd m1n                        sky130_fd_sc_hd__inv_1
xan   m1   q3  m1n q2 vss vss vdd vdd an              sky130_fd_sc_hd__a22oi_1
xbn   m1   q2  m1n q1 m0  q0n vss vss vdd vdd bn      sky130_fd_sc_hd__a222oi_1
xd0   an   bn  vss vss vdd vdd d0                     sky130_fd_sc_hd__or2_1

* -----------------------------------------------------------------------------
* Output flop
* -----------------------------------------------------------------------------
* fb comes straight from a flop on clk, so its rising edge carries no logic delay
xfb   clk  q1  rst_n vss vss vdd vdd fb      sky130_fd_sc_hd__dfrtp_1

cw_clk  clk  vss  5f
cw_d0   d0   vss  1f
.ends div58
