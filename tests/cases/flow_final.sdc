# Excerpt of the final SDC written by the OpenROAD flow (results 6_final.sdc), benches/flow.py
# run by hand on the working tree of commit a87a88d; most port delays and loads left out.
###############################################################################
# Created by write_sdc
###############################################################################
current_design glostrobe_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 20.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 ref_clk
set_clock_uncertainty -hold 0.0500 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb -period 5.0000 [get_ports {fb}]
set_clock_uncertainty -setup 0.2500 fb
set_clock_uncertainty -hold 0.0500 fb
set_propagated_clock [get_clocks {fb}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {addr[0]}]
set_input_delay 6.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {addr[0]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {addr[1]}]
set_input_delay 6.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {addr[1]}]
set_input_delay 0.5000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {addr[2]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb}]\
    -to [get_clocks {ref_clk}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {rst_n}]\
           [get_ports {wide}]\
           [get_ports {wide_fb}]] 2.0000
set_false_path -hold\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb}]
set_false_path -hold\
    -from [get_clocks {fb}]\
    -to [get_clocks {ref_clk}]
set_false_path -hold\
    -from [list [get_ports {rst_n}]\
           [get_ports {wide}]\
           [get_ports {wide_fb}]]
###############################################################################
# Environment
###############################################################################
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
