# Timing constraints of xo_qualifier, read by the flow and by its slack report
current_design xo_qualifier

# CKRAW, 10 MHz range
create_clock -name CKRAW -period 100 [get_ports CKRAW]

# neighbour blocks as an inv_2 drive and a 5 fF load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# asynchronous inputs
# RSTN and AMPOK come from xo_bias and xo_ota with no relation to CKRAW, and each enters a
# two-flop synchroniser (RSTN at the reset pins of the reset synchroniser). There is no hold to
# meet, and the max delay of a quarter period only keeps each wire to its first stage short.
set_input_delay 0 -clock CKRAW [get_ports {RSTN AMPOK}]
set_max_delay 25 -ignore_clock_latency -from [get_ports {RSTN AMPOK}]
set_false_path -hold -from [get_ports {RSTN AMPOK}]

# release outputs
# RELEASE and RDYQ leave the release flop on a falling CKRAW edge and gate CLK and READY in
# xo_squarer, so they settle before the next rising edge there, with 5 ns kept for the squarer.
set_output_delay -max 5 -clock CKRAW [get_ports {RELEASE RDYQ}]
set_output_delay -min 0 -clock CKRAW [get_ports {RELEASE RDYQ}]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
