# -----------------------------------------------------------------------------
# constraint.sdc : clocks, port budgets and derate of glostrobe_ctrl
# -----------------------------------------------------------------------------
current_design glostrobe_ctrl

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
create_clock -name ref_clk -period 20.0 [get_ports clk]

# fb is fastest with band 0 at the top of the control window at ff, 1593 MHz over N = 10,
# or 159 MHz. Its clock is 200 MHz so that vctrl may pass the window edge in a transient.
create_clock -name fb -period 5.0 [get_ports fb]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Sourced again once the tree is built, when the clocks are timed as the tree delivers them.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Clock crossings
# -----------------------------------------------------------------------------
# The Gray count is the only data from fb to ref_clk. Its bits must reach the capture
# flops within one fb period of each other, so the crossing is bounded by that period
# and has no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The synchronised reset is the only signal from ref_clk to fb. It releases the feedback
# counter while band search is idle, so the same bound serves.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set bus_inputs     [get_ports {addr[*] wdata[*] we}]
set async_inputs   [get_ports {rst_n wide wide_fb}]
set bus_outputs    [get_ports {rdata[*] lock lol cal_fail mon_done}]
set analog_outputs [get_ports {hold sel[*] en band[*] nsel[*] isel[*] mon_en mon_sel[*] ladder[*]
                                skew_en chop t0[*] t1[*] t2[*] t3[*] t4[*] t5[*] t6[*] t7[*]}]

# cmp_clk is ref_clk gated for the comparator, so it carries no data budget.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The PHY launches the register bus from its own ref_clk flops. 6 ns covers their
# clock-to-output and the route to this block, and 0.5 ns is their fastest launch.
set_input_delay -clock ref_clk -max 6.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.5 $bus_inputs

# The PHY captures status and read data on ref_clk, 6 ns before its edge after the route
# and its setup. A hold of 0.2 ns past the edge covers its flops and clock skew.
set_output_delay -clock ref_clk -max 6.0 $bus_outputs
set_output_delay -clock ref_clk -min -0.2 $bus_outputs

# The analog controls must settle before the next rising edge of ref_clk, and 6 ns go to
# the route and the receiving block. hold and en leave on the falling edge, so theirs are
# the tight paths.
set_output_delay -clock ref_clk -max 6.0 $analog_outputs
set_output_delay -clock ref_clk -min -0.2 $analog_outputs

# The comparator fires on the rise of cmp_clk at the falling edge of ref_clk, and its latch
# holds the decision until the next firing. The decision arrives within 5 ns.
set_input_delay -clock ref_clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock ref_clk -clock_fall -min 0.0 [get_ports cmp]

# The reset and the detector's window flags are asynchronous to ref_clk and land on
# two-flop synchronisers. A 2 ns bound keeps each raw route short, and no hold applies.
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# -----------------------------------------------------------------------------
# On-chip variation
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
