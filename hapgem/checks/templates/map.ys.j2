# Generic synthesis, then flip-flops and logic mapped onto the given Liberty cells.
{% for v in verilog_paths -%}
read_verilog {{ v | ys }}
{% endfor -%}
synth -flatten -top {{ top }}
dfflibmap{% for lib in liberty_paths %} -liberty {{ lib | ys }}{% endfor %}{% for c in dont_use %} -dont_use {{ c }}{% endfor %}
abc{% for lib in liberty_paths %} -liberty {{ lib | ys }}{% endfor %}{% for c in dont_use %} -dont_use {{ c }}{% endfor %}
# Flattening leaves $scopeinfo cells (names only, no logic): drop them before counting.
delete t:$scopeinfo
opt_clean
tee -q -o {{ stat_json | ys }} stat -json{% for lib in liberty_paths %} -liberty {{ lib | ys }}{% endfor %}
write_verilog -noattr {{ out_netlist | ys }}
