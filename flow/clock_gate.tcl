# Map the RTL's latch clock gate onto sky130_fd_sc_hd__dlclkp_1 before ORFS synthesis
# Without it ORFS builds the gate from a dlxtn_1 latch and an and2_1, in place of the kit's
# integrated clock gate that the project's own synthesis uses.
techmap -map [file dirname [file normalize [info script]]]/../scripts/clock_gate_map.v
hierarchy -check -top $::env(DESIGN_NAME)
