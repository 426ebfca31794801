# Vector-free power of a mapped netlist: one clock, one global activity for
# every net (or none: OpenSTA then propagates the inputs' activity through each
# cell's function), one activity for the data inputs (transitions per clock period).
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
# Command units fixed here, whatever the first library's units are.
set_cmd_units -time ns -capacitance pF
{% if clock_port -%}
create_clock -name clk -period {{ period_ns }} [get_ports {{ clock_port }}]
{% else -%}
create_clock -name clk -period {{ period_ns }}
{% endif -%}
{% if input_transition_ns is not none -%}
set_input_transition {{ input_transition_ns }} [all_inputs]
{% endif -%}
{% if output_load_pf is not none -%}
set_load {{ output_load_pf }} [all_outputs]
{% endif -%}
{% if global_activity is not none -%}
set_power_activity -global -activity {{ global_activity }}
{% endif -%}
set_power_activity -input -activity {{ input_activity }}
report_power -digits 6
