{% include "preamble.sp.j2" %}
* Timing constraint by bisection, all grid points of one arc in this one process (models load once).
* Per point: preconditioning vectors set the state, then two events: the related edge and the
* constrained edge at an offset from it (setup/recovery: before; hold/removal: after;
* min_pulse_width: the pulse's second edge after its first). Offsets are between the edges'
* input-threshold crossings. Each trial places the earlier edge where the preconditioning ends and
* stops its transient a ramp and a margin after the later edge. The criterion, on the point's output:
*   switch: the output crosses its output threshold no later than the reference edge's crossing
*           plus the relaxed delay x (1 + {{ degrade_pct }}/100), and stays on that side to the end;
*           the output at that limit is read interpolated (find at=): the first time step after it
*           (up to the step cap late) moved sg13g2 dfrbpq_1 hold answers by up to 8 ps;
*   stay:   the output never crosses its output threshold (a glitch through it is a failure);
*   pulse:  the output crosses its threshold no later than that limit, and ends where it began.
* The relaxed offset must pass (its run also reads the output the preconditioning left). The first
* point then checks that the tightest offset fails and bisects the whole range; every later point
* starts from its neighbours' answers (the guess line), brackets the answer with steps doubling
* from about the start's error (down to the tightest offset, which must fail), and bisects the bracket.
* Passing and failing offsets end within the bisection step of {{ '%.3g' % step }} s; the passing
* one is written. The edge times reach alter and meas as 6-digit numbers ($& substitution):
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
{% set f, m = pt.fixed, pt.moving %}
* point {{ pt.id }}: {{ pt.note }}
{% for p, pwl in pt.pwl %}
alter @V{{ p }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for o, c in pt.loads %}
alter C{{ o }} = {{ '%.6g' % c }}
{% endfor %}
let ntr = 0
let simt = 0
{% macro past(x) %}{{ ('(%s gt %.6g)' if pt.level else '(%s lt %.6g)') % (x, pt.vth) }}{% endmacro %}
{% macro verdict() %}
{% if pt.criterion == 'stay' %}
meas tran vx {{ 'min' if pt.level else 'max' }} v({{ pt.output }}) from={{ '%.12g' % pt.tw }} to=$&tend
let ok = {{ '(vx gt %.6g)' % pt.vth if pt.level else '(vx lt %.6g)' % pt.vth }}
{% else %}
let tlim = tf{{ ' + dm' if pt.ref_moves else '' }} + $dlim
meas tran vq find v({{ pt.output }}) at=$&tlim
{% if pt.criterion == 'switch' %}
meas tran vx {{ 'min' if pt.level else 'max' }} v({{ pt.output }}) from=$&tlim to=$&tend
let ok = {{ past('vq') }} * {{ past('vx') }}
{% else %}
meas tran vx {{ 'max' if pt.level else 'min' }} v({{ pt.output }}) from={{ '%.12g' % pt.tw }} to=$&tlim
let tv = tend - 1e-12
meas tran vend find v({{ pt.output }}) at=$&tv
let ok = (({{ past('vq') }} + {{ past('vx') }}) gt 0) * {{ '(vend lt %.6g)' % pt.vth if pt.level else '(vend gt %.6g)' % pt.vth }}
{% endif %}
{% endif %}
set okv = "$&ok"
destroy all
{% endmacro %}
{% macro trial(off, judge=True) %}
let ntr = ntr + 1
let off = {{ off }}
let dm = ({{ pt.dir }}) * off
let am = {{ '%.12g' % (m.th * m.ramp) }} - dm
let tf = {{ '%.12g' % pt.tw }} + (am gt {{ '%.12g' % (f.th * f.ramp) }}) * am + (am le {{ '%.12g' % (f.th * f.ramp) }}) * {{ '%.12g' % (f.th * f.ramp) }}
let fa = tf - {{ '%.12g' % (f.th * f.ramp) }}
let fb = fa + {{ '%.12g' % f.ramp }}
let ma = tf + dm - {{ '%.12g' % (m.th * m.ramp) }}
let mb = ma + {{ '%.12g' % m.ramp }}
let tend = (fb gt mb) * fb + (fb le mb) * mb + {{ '%.12g' % pt.tail }}
{% if pt.same_pin %}
alter @V{{ f.pin }}[pwl] = [ {{ f.prefix }} $&fa {{ '%.6g' % f.old }} $&fb {{ '%.6g' % f.new }} $&ma {{ '%.6g' % m.old }} $&mb {{ '%.6g' % m.new }} ]
{% else %}
alter @V{{ f.pin }}[pwl] = [ {{ f.prefix }} $&fa {{ '%.6g' % f.old }} $&fb {{ '%.6g' % f.new }} ]
alter @V{{ m.pin }}[pwl] = [ {{ m.prefix }} $&ma {{ '%.6g' % m.old }} $&mb {{ '%.6g' % m.new }} ]
{% endif %}
let simt = simt + tend
tran {{ '%.6g' % pt.tstep }} $&tend 0 {{ '%.6g' % pt.tmax }}
{% if judge %}
{{ verdict() }}
{% endif %}
{% endmacro %}
* relaxed: must pass{% if pt.criterion != 'stay' %}; its delay sets the limit{% endif %}

{{ trial('%.12g' % pt.hi, False) }}
meas tran vprep find v({{ pt.output }}) at={{ '%.12g' % pt.tw }}
set vprep = "$&vprep"
{% if pt.criterion != 'stay' %}
meas tran dref trig v({{ pt.ref_pin }}) val={{ '%.6g' % pt.vin }} {{ pt.ref_edge }}=1 td={{ '%.12g' % pt.tw }} targ v({{ pt.output }}) val={{ '%.6g' % pt.vth }} {{ pt.out_edge }}=1 td={{ '%.12g' % pt.tw }}
let dlim = dref * {{ '%.6g' % (1 + degrade_pct / 100) }}
set dlim = "$&dlim"
set dref = "$&dref"
{% else %}
set dref = 0
{% endif %}
{{ verdict() }}
set relaxed_ok = "$okv"
set tight_ok = 0
* lo (failing) and hi (passing) live in the const plot, at full precision
let lo = {{ '%.12g' % pt.lo }}
let hi = {{ '%.12g' % pt.hi }}
{% if pt.guess %}
* start from the neighbours' answers, inside the range
let guess = {% for q, w in pt.guess %}{{ ' + ' if not loop.first }}({{ '%.9g' % w }}) * res_{{ q }}{% endfor %}

let guess = (guess lt hi) * guess + (guess ge hi) * (hi - {{ '%.6g' % pt.bracket }})
let guess = (guess gt lo) * guess + (guess le lo) * (lo + {{ '%.6g' % pt.bracket }})
{{ trial('guess') }}
let dstep = {{ '%.6g' % pt.bracket }}
let going = 1
if $okv
let hi = guess
* bracket downward to a failing offset; at the tightest offset a pass ends the search
while going
let xoff = hi - dstep
if xoff le lo
let xoff = lo
let going = 0
end
{{ trial('xoff') }}
if $okv
let hi = xoff
if going eq 0
set tight_ok = 1
end
else
let lo = xoff
let going = 0
end
let dstep = 2 * dstep
end
else
let lo = guess
* bracket upward to a passing offset; the relaxed offset passed already
while going
let xoff = lo + dstep
if xoff ge hi
let going = 0
else
{{ trial('xoff') }}
if $okv
let hi = xoff
let going = 0
else
let lo = xoff
end
let dstep = 2 * dstep
end
end
end
{% else %}
* tightest: must fail
{{ trial('lo') }}
set tight_ok = "$okv"
if $okv
let hi = lo
end
{% endif %}
while (hi - lo) gt {{ '%.6g' % step }}
let mid = (lo + hi) / 2
{{ trial('mid') }}
if $okv
let hi = mid
else
let lo = mid
end
end
let res_{{ pt.id }} = hi
echo "RES {{ pt.id }} constraint=$&hi failing=$&lo dref=$dref vprep=$vprep relaxed_ok=$relaxed_ok tight_ok=$tight_ok trials=$&ntr simulated=$&simt"
{% endfor %}
.endc
.end
