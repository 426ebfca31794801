{% include "preamble.sp.j2" %}
* A flip-flop, latch or clock gate with a real clock and a data bit stream, against OpenSTA's
* report_power of its Liberty (hapgem/estimate/clocked.py, `hapgem seq-playback`).
* Clock {{ clock }}: a square wave of period {{ '%.6g' % period }} s, first edge rising, linear full-swing
* ramps of the played slew (the library's slew thresholds and derate, as the arc decks ramp), duty 0.5
* between the 50% crossings. Data {{ data }}: a PWL bit stream drawn with a fixed seed, one change at most per
* cycle, at a fixed point of the clock's phase (in each run's note). Every other input is held at its
* functional level by a DC source. Each point is one run (ngspice's `alter` of a PWL takes about a
* thousand values: a long play runs in several, each with its own unmeasured cycles at both ends).
* Measured over the run's measured cycles (from / to in the `meas` lines), leakage included:
*   q_<pg_pin>_all:     the charge through each supply source;
*   q_<pg_pin>_<w>:     the same inside window w of every cycle (the clock's rise, its fall, the data
*                       edge: each from its ramp's start to the next ramp's start), by a mask on the phase;
*   e_<input>:          the energy the clock and data sources deliver (integ of v * i: the driving stage's);
*   worst_<output>, worst_at_<output>: the largest distance of the output from the level the Liberty's
*                       semantics give, at the end of every window (checked in Python).
V{{ clock }} {{ clock }} 0 pulse(0 {{ '%.6g' % vdd }} {{ '%.9g' % pulse.delay }} {{ '%.6g' % pulse.rise }} {{ '%.6g' % pulse.fall }} {{ '%.9g' % pulse.width }} {{ '%.9g' % period }})
V{{ data }} {{ data }} 0 pwl(0 0 1 0)
{% for p, volts in held %}
V{{ p }} {{ p }} 0 {{ '%.6g' % volts }}
{% endfor %}
{% for o, c in loads %}
C{{ o }} {{ o }} 0 {{ '%.6g' % c }}
{% endfor %}

.control
set num_threads=1
{# Only what is measured is kept: a run is up to a million time steps. #}
save {% for p in pg_pins %}i(V{{ p }}) {% endfor %}i(V{{ clock }}) i(V{{ data }}) v({{ clock }}) v({{ data }}){% for o, _ in loads %} v({{ o }}){% endfor %}

{% for pt in points %}
* run {{ pt.id }}: {{ pt.note }}
alter @V{{ data }}[pwl] = [ {{ pt.pwl }} ]
tran {{ '%.6g' % pt.tstep }} {{ '%.9g' % pt.tstop }} 0 {{ '%.6g' % pt.tmax }}
{% for src in pg_pins %}
meas tran q_{{ src | lower }}_all integ i(V{{ src }}) from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.stop }}
{% endfor %}
let phase = (time - {{ '%.9g' % t0 }}) - floor((time - {{ '%.9g' % t0 }}) / {{ '%.9g' % period }}) * {{ '%.9g' % period }}
{% for w, a, b in windows %}
let mask = (phase ge {{ '%.9g' % a }}) * (phase lt {{ '%.9g' % b }})
{% for src in pg_pins %}
let masked = i(V{{ src }}) * mask
meas tran q_{{ src | lower }}_{{ w }} integ masked from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.stop }}
{% endfor %}
{% endfor %}
{% for p in (clock, data) %}
let p_{{ p | lower }} = v({{ p }})*i(V{{ p }})
meas tran e_{{ p | lower }} integ p_{{ p | lower }} from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.stop }}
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
