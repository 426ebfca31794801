* {{ title }}
* Hapgem's independent check ({{ template }}), written apart from the engine's decks: one instance of
* the cell brought into one state by its preconditioning (linear PWL ramps, 0 to 100% of the supply),
* then held still (stacked nodes settle through leakage itself); the current of every source is read
* at {{ reads | length }} times, so that Python can tell whether the state has settled. gmin as the written header states; abstol low enough to resolve
* the attoamperes of a held state; gear integration, which damps what the trapezoidal rule leaves
* ringing in the capacitors over the hold's long steps (sky130 dfxtp_1 !CLK&!D&!Q: microamperes at
* the end with trap, 16.47 pW with gear).
* kit {{ kit }}, operating condition {{ corner }}
{{ model_line }}
.option temp={{ temperature }} gmin={{ gmin }} abstol={{ abstol }} method=gear
{{ subckt_text }}

{% for pin, volts in supplies %}
VPG_{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
{% for pin, pwl in inputs %}
VIN_{{ pin }} {{ pin }} 0 pwl(
{{ pwl }}
+ )
{% endfor %}
XDUT {{ pins | join(' ') }} {{ cell }}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for t in reads %}
{% set k = loop.index0 %}
{% for src, node in sources %}
meas tran i{{ k }}_{{ src | lower }} find i({{ src }}) at={{ t }}
{% endfor %}
{% endfor %}
{% for out in outputs %}
meas tran v_{{ out | lower }} find v({{ out }}) at={{ reads[-1] }}
{% endfor %}
.endc
.end
