# One mapped design on one set of libraries: the worst path and the power, whole and per instance
# (hapgem design). One clock on the clock port, every other input and every output constrained to it
# at 0, so that input-to-register and register-to-output paths are timed as well; no parasitics.
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period {{ period_ns }} [get_ports {{ clock_port }}]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {{ clock_port }}]]
set_output_delay 0 -clock clk [all_outputs]
set_power_activity -global -activity {{ activity }}
set_power_activity -input -activity {{ activity }}
puts "HAPGEM worst path"
report_checks -path_delay max -digits 6 -format full
puts "HAPGEM power"
report_power -digits 6
puts "HAPGEM instances"
report_power -instances [get_cells *] -digits 6
