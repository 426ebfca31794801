{% include "preamble.sp.j2" %}
* A mapped design played at transistor level (hapgem/estimate/design_spice.py, `hapgem design --spice N`).
* The subcircuit above is the gate-level netlist Yosys wrote: one instance of the kit's netlist of each
* cell instance, in the view our Liberty of that cell was written from; constants tied to the rails;
* every pg_pin of every instance on the one source of that pg_pin (above), so that each supply's
* charge is integrated alone. Its pins: the design's ports, the register outputs brought out to be
* checked, the pg_pins.
* The clock ({{ clock }}): {{ clock_note }}.
* Every other input: a PWL source from a bit stream drawn with a fixed seed, changing a quarter period
* after the rising clock edge (linear full-swing ramps of the played input_net_transition), so that
* every register meets setup and hold. Every primary output: a capacitor, the load OpenSTA is given.
* Each point is one run of whole cycles from the operating point; its first cycles are played, not
* measured. Measured over the measured cycles:
*   q_<pg_pin>: the charge through each supply source (integ of its current), leakage included;
*   e_<source>: the energy each input source delivers (integ of v * i: the driving stage's);
* and, on a line `RES <run>@<k>` of its own, the level of every checked node (register outputs and
* primary outputs) at check k: 0 is the operating point, k the end of cycle k-1 (just before the next
* rising clock edge); Python holds them to a cycle-by-cycle logic simulation of the netlist.
* gmin {{ '%g' % gmin }} S, as the leakage decks: the default's shunts would outweigh the cells' leakage.
V{{ clock }} {{ clock }} 0 {{ clock_source }}
{% for p in inputs %}
V{{ p }} {{ p }} 0 pwl(0 0 1 0)
{% endfor %}
{% for o, c in loads %}
C{{ o }} {{ o }} 0 {{ '%.6g' % c }}
{% endfor %}
.option gmin={{ '%g' % gmin }}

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
{% for p in sources %}
let p_{{ p | lower }} = v({{ p }})*i(V{{ p }})
meas tran e_{{ p | lower }} integ p_{{ p | lower }} from={{ '%.9g' % pt.start }} to={{ '%.9g' % pt.tstop }}
{% endfor %}
echo "RES {{ pt.id }}{% for n in names %} {{ n }}=${{ '&' }}{{ n }}{% endfor %}"
{% for k, t in pt.checks %}
{% for n in nodes %}
meas tran l_{{ n }} find v({{ n }}) at={{ '%.12g' % t }}
{% endfor %}
echo "RES {{ pt.id }}@{{ k }}{% for n in nodes %} l_{{ n }}=${{ '&' }}l_{{ n }}{% endfor %}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
