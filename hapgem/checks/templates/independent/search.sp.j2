* {{ title }}
* Hapgem's independent check ({{ template }}), written apart from the engine's bisection deck: {{ copies | length }}
* copies of the cell, the same preconditioning (linear PWL ramps, 0 to 100% of the supply), the
* {{ related }} edge{% if not same_pin %} shared{% endif %}, and the {{ pin }} edge of copy k at offset o_k. The offset is the time from
* the first edge's to the second edge's input-threshold crossing, in the order in which the check
* passes; a larger offset is more relaxed. Each transient tries {{ copies | length }} offsets and the bracket closes
* on the last failing one: the first transient spans [lo, hi] in {{ copies | length - 1 }} steps (its last copy is the
* relaxed reference), every later one puts its copies strictly inside the bracket ({{ copies | length + 1 }} steps). The
* first transient (the reference delay) and the last two (the narrow brackets) take the fine time
* step, those between the coarse one. A copy
* passes when {% if criterion == 'switch' %}{{ output }} ends {{ 'high' if level else 'low' }} and its delay from the {{ ref }} edge is at most
* {{ 1 + degrade / 100 }} x that of the relaxed reference{% else %}{{ output }} never crosses {{ vth }} V after the edges{% endif %}.
* Gear integration. Every PWL time on a 1 fs grid (as the deck's own times), so that breakpoints
* that should coincide do.
* kit {{ kit }}, operating condition {{ corner }}
{{ model_line }}
.option temp={{ temperature }} method=gear
{{ subckt_text }}

{% for p, volts in supplies %}
VPG_{{ p }} {{ p }} 0 {{ volts }}
{% endfor %}
{% for p, pwl in shared %}
VIN_{{ p }} {{ p }} 0 pwl(
{{ pwl }}
+ )
{% endfor %}
{% for k in copies %}
VMV{{ k }} {{ pin }}_{{ k }} 0 pwl(
{{ moving_pwl }}
+ )
XC{{ k }} {% for p in pins %}{{ p ~ '_' ~ k if p == pin or p in outputs else p }} {% endfor %}{{ cell }}
{% for o in outputs %}
CL{{ k }}_{{ o }} {{ o }}_{{ k }} 0 {{ load }}
{% endfor %}
{% endfor %}

.control
let lo = {{ lo }}
let hi = {{ hi }}
let dref = 0
let it = 0
let pw = vector({{ base | length }})
{% for v in base %}
let pw[{{ loop.index0 }}] = {{ v }}
{% endfor %}
repeat {{ iterations }}
  let a = (it gt 0)
  let step = (hi - lo) / ({{ copies | length - 1 }} + 2 * a)
{% for k in copies %}
  let o{{ k }} = lo + step * ({{ k }} + a)
  let pw[{{ at }}] = floor(({{ anchor }} + ({{ sign }}) * o{{ k }}) / 1e-15 + 0.5) * 1e-15
  let pw[{{ at + 2 }}] = floor((pw[{{ at }}] + {{ ramp }}) / 1e-15 + 0.5) * 1e-15
  alter @VMV{{ k }}[pwl] = pw
{% endfor %}
  let tm = {{ tmax_coarse }} + ((it eq 0) + (it ge {{ iterations - 2 }}) gt 0) * ({{ tmax }} - {{ tmax_coarse }})
  tran $&tm {{ tstop }} 0 $&tm
{% for k in copies %}
  meas tran vend{{ k }} find v({{ output }}_{{ k }}) at={{ end }}
  meas tran vprep{{ k }} find v({{ output }}_{{ k }}) at={{ prepared }}
{% if criterion == 'switch' %}
  let tq{{ k }} = 1
  meas tran tq{{ k }} when v({{ output }}_{{ k }})={{ vth }} {{ 'rise' if level else 'fall' }}=last
  let d{{ k }} = tq{{ k }} - ({{ ref_anchor }} + ({{ ref_sign }}) * o{{ k }})
  let ok{{ k }} = (vend{{ k }} {{ 'gt' if level else 'lt' }} {{ vth }})
{% else %}
  meas tran ext{{ k }} {{ 'min' if level else 'max' }} v({{ output }}_{{ k }}) from={{ events }} to={{ end }}
  let ok{{ k }} = (ext{{ k }} {{ 'gt' if level else 'lt' }} {{ vth }})
{% endif %}
{% endfor %}
{% if criterion == 'switch' %}
  let dref = d{{ copies | length - 1 }} * (it eq 0) + dref * (it ne 0)
{% for k in copies %}
  let pass{{ k }} = ok{{ k }} * (d{{ k }} le dref * {{ 1 + degrade / 100 }})
{% endfor %}
{% else %}
{% for k in copies %}
  let pass{{ k }} = ok{{ k }}
{% endfor %}
{% endif %}
  let j = -1
{% for k in copies %}
  let j = j * pass{{ k }} + {{ k }} * (1 - pass{{ k }})
{% endfor %}
  echo "RES it$&it lo=$&lo hi=$&hi dref=$&dref j=$&j vprep=$&vprep0 {% for k in copies %} p{{ k }}=$&pass{{ k }}{% endfor %}"
  let lo = lo + step * (j + a)
  let hi = lo + step
  let it = it + 1
  destroy $curplot
end
echo "RES final lo=$&lo hi=$&hi dref=$&dref"
.endc
.end
