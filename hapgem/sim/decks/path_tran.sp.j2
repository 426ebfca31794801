* {{ title }}
* Written by Hapgem from hapgem/sim/decks/{{ template }}; kit {{ kit }}, operating condition {{ corner }}.
* A timed path simulated at transistor level from the kit's netlists: the same instances, fan-out
* loads and output load as the Verilog netlist that OpenSTA times, the side inputs tied to the rails
* its set_case_analysis names, and the start port driven by a linear ramp of the same transition.
* Window 1: the start port rises; window 2: it falls. Measured per window: the delay from the start
* port's input threshold to the end port's output threshold (the arrival time OpenSTA reports), the
* threshold crossing time of every net on the path, and each net's voltage at the end of the window.
{{ model_line }}
.option temp={{ temperature }} tnom={{ temperature }}
{% for text in subckts %}
{{ text }}

{% endfor %}
* Supplies: one source per pg_pin, shared by every instance.
{% for pin, volts in supplies %}
V{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
* Tied ports.
{% for port, volts in ties %}
V{{ port }} {{ port }} 0 {{ volts }}
{% endfor %}
V{{ start }} {{ start }} 0 pwl(0 0 {{ t1 }} 0 {{ t1 + ramp_rise }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2 + ramp_fall }} 0)
{% for inst, nets, cell in instances %}
X{{ inst }} {{ nets | join(' ') }} {{ cell }}
{% endfor %}
C{{ end }} {{ end }} 0 {{ load }}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for w in points %}
{% for m in w.meas %}
meas tran {{ m }}
{% endfor %}
echo "RES {{ w.id }}{% for n in w.names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}"
{% endfor %}
.endc
.end
