# Constraints of path_sky130.v, in ns and pF (set_cmd_units is set before this file is sourced).
# OpenSTA reads this file as it is; hapgem/checks/paths.py reads the same lines for the ngspice stimulus:
# set_case_analysis ties a port to a rail, set_input_transition is the input ramp, set_load the
# capacitor on the output.
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_case_analysis 1 [get_ports tie_hi]
set_case_analysis 0 [get_ports tie_lo]
set_input_transition 0.1 [get_ports in]
set_load 0.01 [get_ports out]
