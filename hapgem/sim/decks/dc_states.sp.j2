{% include "preamble.sp.j2" %}
* DC over every input state: the truth table (output voltages) and the leakage of the state
* (current of every supply source). One model load serves all states.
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
echo "RES {{ state.id }}{% for o in outputs %} v_{{ o }}=$&v({{ o }}){% endfor %}{% for pin, _ in supplies %} i_{{ pin }}=$&i(V{{ pin }}){% endfor %}"
{% endfor %}
.endc
.end
