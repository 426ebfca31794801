* {{ title }}
* Written by Hapgem from hapgem/sim/decks/{{ template }}; kit {{ kit }}, operating condition {{ corner }}.
{{ model_line }}
.option temp={{ temperature }} tnom={{ temperature }}
{# The cell's own subcircuit, inlined so that the rendered deck (and its cache key) holds it. #}
{{ subckt_text }}

* Supplies: one source per pg_pin, so each pin's current can be integrated on its own.
{% for pin, volts in supplies %}
V{{ pin }} {{ pin }} 0 {{ volts }}
{% endfor %}
X{{ cell }} {{ pins | join(' ') }} {{ cell }}
