* -----------------------------------------------------------------------------
* mon_select.sp : phase or window selects of the monitor's muxes
* -----------------------------------------------------------------------------
.subckt mon_select msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 skew_en psel0 psel1 psel2
+ psel3 psel4 psel5 psel6 psel7 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 vdd vss

* -----------------------------------------------------------------------------
* Phase selects, low in skew mode
* -----------------------------------------------------------------------------
* Each drives one mux input: its select inverter and the NMOS gate, about 60 fF.
xphase0   skew_en msel0 vss vss vdd vdd psel0 sky130_fd_sc_hd__and2b_1
xphase1   skew_en msel1 vss vss vdd vdd psel1 sky130_fd_sc_hd__and2b_1
xphase2   skew_en msel2 vss vss vdd vdd psel2 sky130_fd_sc_hd__and2b_1
xphase3   skew_en msel3 vss vss vdd vdd psel3 sky130_fd_sc_hd__and2b_1
xphase4   skew_en msel4 vss vss vdd vdd psel4 sky130_fd_sc_hd__and2b_1
xphase5   skew_en msel5 vss vss vdd vdd psel5 sky130_fd_sc_hd__and2b_1
xphase6   skew_en msel6 vss vss vdd vdd psel6 sky130_fd_sc_hd__and2b_1
xphase7   skew_en msel7 vss vss vdd vdd psel7 sky130_fd_sc_hd__and2b_1

* -----------------------------------------------------------------------------
* Window selects, low in duty mode
* -----------------------------------------------------------------------------
xwindow0  msel0 skew_en vss vss vdd vdd wsel0 sky130_fd_sc_hd__and2_1
xwindow1  msel1 skew_en vss vss vdd vdd wsel1 sky130_fd_sc_hd__and2_1
xwindow2  msel2 skew_en vss vss vdd vdd wsel2 sky130_fd_sc_hd__and2_1
xwindow3  msel3 skew_en vss vss vdd vdd wsel3 sky130_fd_sc_hd__and2_1
xwindow4  msel4 skew_en vss vss vdd vdd wsel4 sky130_fd_sc_hd__and2_1
xwindow5  msel5 skew_en vss vss vdd vdd wsel5 sky130_fd_sc_hd__and2_1
xwindow6  msel6 skew_en vss vss vdd vdd wsel6 sky130_fd_sc_hd__and2_1
xwindow7  msel7 skew_en vss vss vdd vdd wsel7 sky130_fd_sc_hd__and2_1

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* the select lines run from the logic's edge to both muxes
cw_psel0  psel0  vss  5f
cw_psel1  psel1  vss  5f
cw_psel2  psel2  vss  5f
cw_psel3  psel3  vss  5f
cw_psel4  psel4  vss  5f
cw_psel5  psel5  vss  5f
cw_psel6  psel6  vss  5f
cw_psel7  psel7  vss  5f
cw_wsel0  wsel0  vss  5f
cw_wsel1  wsel1  vss  5f
cw_wsel2  wsel2  vss  5f
cw_wsel3  wsel3  vss  5f
cw_wsel4  wsel4  vss  5f
cw_wsel5  wsel5  vss  5f
cw_wsel6  wsel6  vss  5f
cw_wsel7  wsel7  vss  5f
.ends mon_select
