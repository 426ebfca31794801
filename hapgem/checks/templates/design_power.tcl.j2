# One mapped design powered as `hapgem design --spice N` plays it in ngspice
# (hapgem/estimate/design_spice.py): the clock on its port at the period, every input and the clock at
# the played transition, the played load on every output, and each data input given the activity
# (transitions per clock period) and duty its played stream realised. No global activity: OpenSTA
# propagates the inputs' activities through every cell, flip-flops included. No parasitics.
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period {{ period_ns }} [get_ports {{ clock_port | tcl }}]
set_clock_transition {{ slew_ns }} [get_clocks clk]
set_input_transition {{ slew_ns }} [all_inputs]
{% if inputs -%}
set_input_delay {{ input_delay_ns }} -clock clk [delete_from_list [all_inputs] [get_ports {{ clock_port | tcl }}]]
{% endif -%}
set_load {{ load_pf }} [all_outputs]
{% for port, activity, duty in inputs -%}
set_power_activity -input_ports [get_ports {{ port | tcl }}] -activity {{ activity }} -duty {{ duty }}
{% endfor -%}
{% for pin, level in tied -%}
# Tied to a constant in the netlist: OpenSTA (3.1.0) would give it the default input activity (0.1 a
# period, duty 0.5); it holds still, at its level.
set_power_activity -pins [get_pins {{ pin | tcl }}] -activity 0 -duty {{ level }}
{% endfor -%}
report_power -digits 6
