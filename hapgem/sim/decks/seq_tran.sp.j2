{% include "preamble.sp.j2" %}
* A sequential cell driven by a sequence of input vectors: every input is a PWL source whose
* ramps run linearly 0-100% of the supply. Each point is one transient: preconditioning steps
* set the cell's state (checked against the spec's model at every step end), then the measured
* windows follow. Measured per window: delay and output transition at the library thresholds,
* charge from each supply source and its settled current at the window end (leakage, subtracted
* in Python), charge through the related pin's source; every output's level at every step end.
{% for p in inputs %}
V{{ p }} {{ p }} 0 pwl(0 0 1 0)
{% endfor %}
{% for o in outputs %}
C{{ o }} {{ o }} 0 1f
{% endfor %}
{% if options %}
.option {{ options }}
{% endif %}

.control
set num_threads=1
{% for pt in points %}
* point {{ pt.id }}{% if pt.note is defined %}: {{ pt.note }}{% endif %}

{% for p, pwl in pt.pwl %}
alter @V{{ p }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for o, c in pt.loads %}
alter C{{ o }} = {{ '%.6g' % c }}
{% endfor %}
tran {{ '%.6g' % pt.tstep }} {{ '%.9g' % pt.tstop }} 0 {{ '%.6g' % pt.tmax }}
{% for m in pt.meas %}
meas tran {{ m }}
{% endfor %}
echo "RES {{ pt.id }}{% for n in pt.names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}"
destroy all
{% endfor %}
.endc
.end
