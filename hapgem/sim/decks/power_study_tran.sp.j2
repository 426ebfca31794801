{% extends "arc_tran.sp.j2" %}
{#
  The internal-power study deck: the arc deck as characterisation runs it, plus, per point, the
  supply charge of every pg_pin and the energy the input source delivers over other integration
  windows (hapgem/power_study.py lists them):
    ein<w>:    integral of v(pin) * i(Vpin) over the window (the input source's energy, negative
               when it delivers);
    a<w>/b<w>: the window's start and end (s), computed in ngspice from the measured output edge;
    q<w>_<source>: the charge through each supply source over [a, b].
  Nothing here changes the measurements of the arc deck itself.
#}
{% block point_extra %}
{% for line in pt.study %}
{{ line }}
{% endfor %}
{% endblock %}
