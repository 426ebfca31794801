{% include "preamble.sp.j2" %}
* One input toggled, the others held: every (input_net_transition, load) point of an arc in one
* process, so the models load once. Each point is one transient with two windows:
*   window 1 [t1, t2): {{ pin }} rises (ramp from 0 to 100% of the supply),
*   window 2 [t2, tstop]: {{ pin }} falls.
* Each window is long enough for the output to settle; Python checks that it did.
* Measured per window: delay at the input/output thresholds, output transition between the slew
* thresholds, charge drawn from each supply source (integ of its current over the window), the
* supply current at the end of the window (that state's leakage, to subtract), and the charge
* through the input source (pin capacitance).
* Supply-integration window: from the start of the input ramp to the start of the next ramp
* (or tstop). Leakage x window is subtracted in Python; the load-energy convention too.
{% for p, volts in side %}
V{{ p }} {{ p }} 0 {{ volts }}
{% endfor %}
V{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% for o in outputs %}
C{{ o }} {{ o }} 0 1f
{% endfor %}

.control
set num_threads=1
{% for pt in points %}
* point {{ pt.id }}: input_net_transition {{ pt.slew }} (ramp {{ '%.4g' % pt.ramp }} s){% for o, c in pt.loads %}, {{ o }} load {{ '%.4g' % c }} F{% endfor %}

alter @V{{ pin }}[pwl] = [ 0 0 {{ pt.t1 }} 0 {{ pt.t1 + pt.ramp }} {{ vdd }} {{ pt.t2 }} {{ vdd }} {{ pt.t2 + pt.ramp }} 0 ]
{% for o, c in pt.loads %}
alter C{{ o }} = {{ c }}
{% endfor %}
tran {{ pt.tstep }} {{ pt.tstop }} 0 {{ pt.tmax }}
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
