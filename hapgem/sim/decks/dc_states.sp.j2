{% include "preamble.sp.j2" %}
* DC over every input state: the truth table (output voltages) and the leakage of the state
* (current of every supply source, and of every input source: an input held high feeds the
* cell's gate leakage). One model load serves all states. gmin is lowered from ngspice's 1e-12 S,
* whose shunt across every junction would otherwise dominate picoampere leakage.
.option gmin={{ gmin }}
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 0
{% endfor %}

.control
set num_threads=1
{% for state in states %}
{% for pin, volts in state.levels %}
alter V{{ pin }} dc = {{ volts }}
{% endfor %}
op
echo "RES {{ state.id }}{% for o in outputs %} v_{{ o }}=$&v({{ o }}){% endfor %}{% for pin, _ in supplies %} i_{{ pin }}=$&i(V{{ pin }}){% endfor %}{% for pin in inputs %} i_in_{{ pin }}=$&i(V{{ pin }}){% endfor %}"
{% endfor %}
.endc
.end
