# Read Liberty files into OpenSTA and nothing else: its warnings are the check.
{% for lib in liberty_paths -%}
read_liberty {{ lib | tcl }}
{% endfor -%}
