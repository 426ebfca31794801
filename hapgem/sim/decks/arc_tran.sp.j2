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
{#
  Internal energy (measure.window_energy, chosen by reports/internal_power_study.md): the mean of
  the charge drawn from the powered sources (primary_power, nwell) and the charge returned to the
  grounded ones (primary_ground, pwell), times the supply voltage, over that window, each less its
  settled end-of-window current x the window; minus the load share of C*V^2 on the output's edge,
  set so that the energy's slope against load is the shipped reference inverter's (sky130 about
  0 on a rising and 1 on a falling output, sg13g2 0.5 and 0.5). Of the variants studied it is the one
  that holds on both kits' tables (median error sky130 rise 8% / fall 7%, sg13g2 15% / 12%); the
  previous VDD-only reading gave sky130 9% / 30% and sg13g2 109% / 106%. This note is a template
  comment, so the rendered decks (and the result cache) are unchanged by it.
#}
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
{# Extra control lines per point for decks that extend this one (the internal-power study). #}
{% block point_extra scoped %}{% endblock %}
echo "RES {{ pt.id }}{% for w in pt.windows %}{% for n in w.names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}{% endfor %}"
destroy all
{% endfor %}
.endc
.end
