* -----------------------------------------------------------------------------
* lpf.sp : second-order passive loop filter on vctrl
* -----------------------------------------------------------------------------
.subckt lpf vctrl vzero vss

* -----------------------------------------------------------------------------
* Zero resistor, 8.8 kOhm
* -----------------------------------------------------------------------------
* Same width as the pump's reference resistor, so Icp*R tracks over corners
xr vctrl vzero vss sky130_fd_pr__res_high_po w=1.41 l=37.04

* -----------------------------------------------------------------------------
* C2, 1.7 pF
* -----------------------------------------------------------------------------
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* -----------------------------------------------------------------------------
* C1, 68 pF as 40 units of 1.7 pF
* -----------------------------------------------------------------------------
* The kit's mult only scales mismatch in ngspice and leaves the value alone,
* so the units are repeated.
xc1_01 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_02 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_03 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_04 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_05 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_06 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_07 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_08 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_09 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_10 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_11 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_12 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_13 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_14 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_15 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_16 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_17 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_18 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_19 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_20 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_21 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_22 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_23 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_24 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_25 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_26 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_27 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_28 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_29 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_30 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_31 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_32 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_33 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_34 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_35 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_36 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_37 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_38 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_39 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc1_40 vzero vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
cw_vzero vzero vss 20f

.ends lpf
