# Arrival time at the end of a path, from a rising and from a falling input (hapgem/checks/paths.py).
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
read_verilog {{ netlist | tcl }}
link_design {{ top }}
set_cmd_units -time ns -capacitance pF
source {{ constraints | tcl }}
{% for edge in ("rise", "fall") -%}
puts "HAPGEM {{ edge }}"
report_checks -{{ edge }}_from [get_ports {{ start }}] -to [get_ports {{ end }}] -path_delay max -fields {slew cap} -digits 5
{% endfor -%}
