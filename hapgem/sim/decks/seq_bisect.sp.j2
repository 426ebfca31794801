{% include "preamble.sp.j2" %}
* Timing constraint by bisection, all grid points of one arc in this one process (models load once).
* Per point: preconditioning vectors set the state, then two events: the related edge at a fixed
* time and the constrained edge at an offset from it (setup/recovery: before; hold/removal: after;
* min_pulse_width: the pulse's second edge after its first). Offsets are between the edges'
* input-threshold crossings. The criterion, on the point's output:
*   switch: the output crosses its output threshold no later than the reference edge's crossing
*           plus the relaxed delay x (1 + {{ degrade_pct }}/100), and stays on that side to the end;
*   stay:   the output never crosses its output threshold (a glitch through it is a failure);
*   pulse:  the output crosses its threshold no later than that limit, and ends where it began.
* The relaxed offset must pass and the tightest must fail; then the passing and failing offsets
* are halved until within the bisection step of {{ '%.3g' % step }} s; the passing bound is written.
* The moving edge and the delay limit reach alter and meas as 6-digit numbers ($& substitution):
* resolved to {{ '%.2g' % (resolution * 1e12) }} ps at this deck's longest transient. (A PWL built as a vector
* keeps every digit, but its computed times made ngspice 45 stop with "timestep too small" at the
* next breakpoint: sky130 dfxtp_1 setup, slew 1.5 ns, tmax 2 ps.)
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
{% macro trial(off) %}
let off = {{ off }}
let ta = {{ '%.12g' % pt.a0 }} + ({{ pt.dir }}) * off
let tb = ta + {{ '%.12g' % pt.ramp }}
alter @V{{ pt.pin }}[pwl] = [ {{ pt.prefix | join(' ') }} $&ta {{ '%.6g' % pt.old }} $&tb {{ '%.6g' % pt.new }} ]
tran {{ '%.6g' % pt.tstep }} {{ '%.9g' % pt.tstop }} 0 {{ '%.6g' % pt.tmax }}
{% endmacro %}
{% macro verdict() %}
{% if pt.criterion == 'stay' %}
meas tran vx {{ 'min' if pt.level else 'max' }} v({{ pt.output }}) from={{ '%.12g' % pt.tw }} to={{ '%.12g' % pt.tstop }}
let ok = {{ '(vx gt %.6g)' % pt.vth if pt.level else '(vx lt %.6g)' % pt.vth }}
{% else %}
{% if pt.ref_moves %}
let tlim = {{ '%.12g' % pt.tref0 }} + ({{ pt.dir }}) * off + $dlim
{% else %}
let tlim = {{ '%.12g' % pt.tref0 }} + $dlim
{% endif %}
{% if pt.criterion == 'switch' %}
meas tran vx {{ 'min' if pt.level else 'max' }} v({{ pt.output }}) from=$&tlim to={{ '%.12g' % pt.tstop }}
let ok = {{ '(vx gt %.6g)' % pt.vth if pt.level else '(vx lt %.6g)' % pt.vth }}
{% else %}
meas tran vx {{ 'max' if pt.level else 'min' }} v({{ pt.output }}) from={{ '%.12g' % pt.tw }} to=$&tlim
meas tran vend find v({{ pt.output }}) at={{ '%.12g' % (pt.tstop - 1e-12) }}
let ok = {{ '(vx gt %.6g)' % pt.vth if pt.level else '(vx lt %.6g)' % pt.vth }} * {{ '(vend lt %.6g)' % pt.vth if pt.level else '(vend gt %.6g)' % pt.vth }}
{% endif %}
{% endif %}
{% endmacro %}
* relaxed: must pass{% if pt.criterion != 'stay' %}; its delay sets the limit{% endif %}

destroy all
{{ trial('%.12g' % pt.hi) }}
{% if pt.criterion != 'stay' %}
meas tran dref trig v({{ pt.ref_pin }}) val={{ '%.6g' % pt.vin }} {{ pt.ref_edge }}=1 td={{ '%.12g' % pt.tw }} targ v({{ pt.output }}) val={{ '%.6g' % pt.vth }} {{ pt.out_edge }}=1 td={{ '%.12g' % pt.tw }}
let dlim = dref * {{ '%.6g' % (1 + degrade_pct / 100) }}
set dlim = "$&dlim"
set dref = "$&dref"
{% else %}
set dref = 0
{% endif %}
{{ verdict() }}
set relaxed_ok = "$&ok"
destroy all
* tightest: must fail
{{ trial('%.12g' % pt.lo) }}
{{ verdict() }}
set tight_ok = "$&ok"
destroy all
* lo (failing) and hi (passing) live in the const plot, at full precision
let lo = {{ '%.12g' % pt.lo }}
let hi = {{ '%.12g' % pt.hi }}
{% if pt.guess %}
* start from point {{ pt.guess }}'s answer (same constrained slew) +-{{ '%.3g' % pt.window }} s: the upper end is
* tried, the lower only if the upper passes; where they do not bracket the answer the range stays wider
let glo = res_{{ pt.guess | replace('-', '_') }} - {{ '%.12g' % pt.window }}
let ghi = res_{{ pt.guess | replace('-', '_') }} + {{ '%.12g' % pt.window }}
if (ghi lt hi) * (glo gt lo)
{{ trial('ghi') }}
{{ verdict() }}
set okv = "$&ok"
destroy all
if $okv
let hi = ghi
{{ trial('glo') }}
{{ verdict() }}
set okv = "$&ok"
destroy all
if $okv
let hi = glo
else
let lo = glo
end
else
let lo = ghi
end
end
{% endif %}
while (hi - lo) gt {{ '%.6g' % step }}
let mid = (lo + hi) / 2
{{ trial('mid') }}
{{ verdict() }}
set okv = "$&ok"
destroy all
if $okv
let hi = mid
else
let lo = mid
end
end
let res_{{ pt.id | replace('-', '_') }} = hi
echo "RES {{ pt.id }} constraint=$&hi failing=$&lo dref=$dref relaxed_ok=$relaxed_ok tight_ok=$tight_ok"
{% endfor %}
.endc
.end
