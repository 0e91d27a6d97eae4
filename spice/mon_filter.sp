* -----------------------------------------------------------------------------
* mon_filter.sp : two-section RC averager of the selected phase
* -----------------------------------------------------------------------------
.subckt mon_filter in out vss

* -----------------------------------------------------------------------------
* First section
* -----------------------------------------------------------------------------
* The 40 kOhm phase tap and the mux are this section's resistor. Every picofarad of the
* filter charges through the tap, so the two capacitors together set the slow mode near 65 ns.
* About 0.5 pF on in, half of it the mux's own junctions and overlaps.
xc1  in   vss  sky130_fd_pr__cap_mim_m3_1  w=10.3  l=10.3

* -----------------------------------------------------------------------------
* Second section
* -----------------------------------------------------------------------------
* 22 kOhm, for a second time constant equal to the first, which gives the most attenuation
* at 500 MHz for a given slow mode.
xr2  in   out  vss  sky130_fd_pr__res_high_po_0p35  l=21.4

* 0.87 pF, the most that leaves the ripple at ff under 0.06 % of VDD, against the
* comparator's kickback.
xc2  out  vss  sky130_fd_pr__cap_mim_m3_1  w=20.6  l=20.6

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
cw_in   in   vss  5f
cw_out  out  vss  10f
.ends mon_filter
