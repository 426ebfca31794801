{% include "preamble.sp.j2" %}
* One cell with random inputs against OpenSTA's report_power (hapgem/estimate/activity.py,
* `hapgem power-playback`). Each point is one run: the inputs driven by PWL sources from bit streams
* drawn with a fixed seed (an input toggles with a given probability per clock period), every edge a
* linear full-swing ramp of the played input_net_transition (the library's slew thresholds and
* derate, as the arc decks ramp); input k switches only in slot k of the period, so no two inputs
* switch together. The runs of one deck play the same streams with the inputs complemented in every
* combination (the bit mask in the run's note), so that every toggle meets every side state.
* Measured over the run's cycles after its warm-up (from / to in the `meas` lines):
*   q_<pg_pin>: the charge through each supply source (integ of its current), leakage included;
*   e_<input>:  the energy the input source delivers (integ of v * i: the driving stage's);
*   worst_<output>, worst_at_<output>: the largest distance of the output from the rail its function
*               gives, at the end of every slot in which an input toggled (checked in Python: every
*               output settled before the next input switches).
{% for p in inputs %}
V{{ p }} {{ p }} 0 pwl(0 0 1 0)
{% endfor %}
{% for o, c in loads %}
C{{ o }} {{ o }} 0 {{ '%.6g' % c }}
{% endfor %}

.control
set num_threads=1
{% for pt in points %}
* run {{ pt.id }}: {{ pt.note }}
{% for p, pwl in pt.pwl %}
alter @V{{ p }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ '%.6g' % pt.tstep }} {{ '%.9g' % pt.tstop }} 0 {{ '%.6g' % pt.tmax }}
{% for src in pg_pins %}
meas tran q_{{ src | lower }} integ i(V{{ src }}) from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.tstop }}
{% endfor %}
{% for p in inputs %}
let p_{{ p | lower }} = v({{ p }})*i(V{{ p }})
meas tran e_{{ p | lower }} integ p_{{ p | lower }} from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.tstop }}
{% endfor %}
{% for o, _ in loads %}
let worst_{{ o | lower }} = 0
let worst_at_{{ o | lower }} = 0
{% endfor %}
{% for o, t, target in pt.checks %}
meas tran out_level find v({{ o }}) at={{ '%.12g' % t }}
let distance = abs(out_level - {{ '%.6g' % target }})
if distance > worst_{{ o | lower }}
let worst_{{ o | lower }} = distance
let worst_at_{{ o | lower }} = {{ '%.12g' % t }}
end
{% endfor %}
echo "RES {{ pt.id }}{% for n in names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}"
destroy all
{% endfor %}
.endc
.end
