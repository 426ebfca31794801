# One clocked cell's report_power (hapgem seq-playback, hapgem/estimate/clocked.py): a real clock on
# its clock port, the data port's activity and duty as ngspice played them, the other inputs tied in
# the netlist. Prints report_power and then every pin's activity as OpenSTA propagated it.
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
# Command units fixed here, whatever the first library's units are.
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period {{ period_ns }} [get_ports {{ clock_port }}]
# report_power reads an ideal clock's slew from the clock's transition, not from the port's.
set_clock_transition {{ slew_ns }} [get_clocks clk]
set_input_transition {{ slew_ns }} [all_inputs]
set_load {{ load_pf }} [all_outputs]
set_power_activity -input_ports {{ data_port }} -activity {{ activity }} -duty {{ duty }}
{% for pin in tied -%}
# Tied in the netlist: OpenSTA 3.1.0 would give it the default input activity; Power.cc's rule for a
# constant pin is density 0, duty 0.
set_power_activity -pins [get_pins {{ instance }}/{{ pin }}] -activity 0 -duty 0
{% endfor -%}
report_power -digits 6
puts "HAPGEM activities"
foreach pin [get_pins {{ instance }}/*] {
  puts "[get_full_name $pin] [get_property $pin activity]"
}
