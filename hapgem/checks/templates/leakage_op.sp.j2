* {{ title }}
* Written by Hapgem's leakage check (hapgem/checks/templates/leakage_op.sp.j2); kit {{ kit }}, operating
* condition {{ corner }}. Written apart from the engine's dc_states deck on purpose: one instance of the
* cell per held state, each with its own supply and input sources set to their DC values here (no
* `alter`), all solved in one `op`; then every source current and, per transistor, the model's
* gate-induced drain and source leakage (igidl, igisl) and its drain and source junction currents.
{{ model_line }}
.option temp={{ temperature }} gmin={{ gmin }} abstol={{ abstol }}
{{ subckt_text }}
{% for s in states %}

* state {{ s.id }}: {{ s.when }}
{% for src, net, volts in s.sources %}
V{{ src }} {{ net }} 0 DC {{ volts }}
{% endfor %}
X{{ s.instance }} {{ s.nets | join(' ') }} {{ cell }}
{% endfor %}

.control
op
{% for s in states %}
echo "RES {{ s.id }}{% for src, net, _ in s.sources %} i_{{ src }}=$&i(V{{ src }}) v_{{ src }}=$&v({{ net }}){% endfor %}{% for o, net in s.outputs %} out_{{ o }}=$&v({{ net }}){% endfor %}"
{% for d in s.devices %}
let gd = @{{ d.path }}[igidl]
let gs = @{{ d.path }}[igisl]
let jd = @{{ d.path }}[{{ d.junction[0] }}]
let js = @{{ d.path }}[{{ d.junction[1] }}]
echo "RES {{ d.id }} igidl=$&gd igisl=$&gs jd=$&jd js=$&js"
{% endfor %}
{% endfor %}
.endc
.end
