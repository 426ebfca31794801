{% include "preamble.sp.j2" %}
* Playback of the power estimate (hapgem/estimate/playback.py): the cell toggled at each of the estimate's six
* bounding (input_net_transition, load) points, once per internal_power group the estimate averages
* (an input toggled with the side inputs held in the group's state), all in this one process so the
* models load once. Each point is one full cycle in two windows:
*   window 1 [t1, t2): the toggled input rises (linear ramp, 0 to 100% of the supply),
*   window 2 [t2, tstop]: it falls.
* Measured per window, as the arc decks measure it (hapgem/sim/measure.py): the charge through every
* supply source (integ of its current over the window), its settled current at the window end
* (leakage, taken out in Python), the output edge and its level at the window end (checked).
{% for p in inputs %}
V{{ p }} {{ p }} 0 pwl(0 0 1 0)
{% endfor %}
{% for o in outputs %}
C{{ o }} {{ o }} 0 1f
{% endfor %}

.control
set num_threads=1
{% for pt in points %}
* point {{ pt.id }}: {{ pt.note }}
{% for p, pwl in pt.pwl %}
alter @V{{ p }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for o, c in pt.loads %}
alter C{{ o }} = {{ '%.6g' % c }}
{% endfor %}
tran {{ '%.6g' % pt.tstep }} {{ '%.9g' % pt.tstop }} 0 {{ '%.6g' % pt.tmax }}
{% for w in pt.windows %}
{% for m in w.meas %}
meas tran {{ m }}
{% endfor %}
{% endfor %}
echo "RES {{ pt.id }}{% for w in pt.windows %}{% for n in w.names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}{% endfor %}"
destroy all
{% endfor %}
.endc
.end
