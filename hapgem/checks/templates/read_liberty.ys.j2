# Read a Liberty file as cell library (blackboxes) only: its warnings are the check.
{% for lib in liberty_paths -%}
read_liberty -lib {{ lib | ys }}
{% endfor -%}
