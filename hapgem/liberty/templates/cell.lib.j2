{% macro values(v) %}
{% if v[0] is iterable %}
        values ( \
{% for row in v %}
          "{{ row | map('num') | join(', ') }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
        );
{%- else %}
        values ("{{ v | map('num') | join(', ') }}");
{%- endif %}
{% endmacro %}
{% macro lut(kind, t) %}
      {{ kind }} ("{{ t.template }}") {
        index_1 ("{{ t.index_1 | map('num') | join(', ') }}");
{% if t.index_2 %}
        index_2 ("{{ t.index_2 | map('num') | join(', ') }}");
{% endif %}
{{ values(t.rows) }}
      }
{% endmacro %}
  cell ("{{ c.name }}") {
    area : {{ c.area | num }};
    cell_leakage_power : {{ c.cell_leakage_power | num }};
{% for when, value in c.leakage %}
    leakage_power () {
      when : "{{ when }}";
      value : {{ value | num }};
    }
{% endfor %}
{% for name, pg_type in c.pg_pins %}
    pg_pin ("{{ name }}") {
      voltage_name : "{{ name }}";
      pg_type : {{ pg_type }};
    }
{% endfor %}
{% for p in c.inputs %}
    pin ("{{ p.name }}") {
      direction : input;
      related_power_pin : "{{ c.power_pin }}";
      related_ground_pin : "{{ c.ground_pin }}";
      capacitance : {{ p.capacitance | num }};
      rise_capacitance : {{ p.rise_capacitance | num }};
      fall_capacitance : {{ p.fall_capacitance | num }};
      max_transition : {{ p.max_transition | num }};
{% for h in p.hidden %}
      internal_power () {
        when : "{{ h.when }}";
{{ lut("rise_power", h.rise) }}{{ lut("fall_power", h.fall) }}
      }
{% endfor %}
    }
{% endfor %}
{% for p in c.outputs %}
    pin ("{{ p.name }}") {
      direction : output;
      function : "{{ p.function }}";
      related_power_pin : "{{ c.power_pin }}";
      related_ground_pin : "{{ c.ground_pin }}";
      max_capacitance : {{ p.max_capacitance | num }};
      max_transition : {{ p.max_transition | num }};
{% for t in p.timing %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_sense : {{ t.timing_sense }};
        timing_type : combinational;
{% if t.when %}
        when : "{{ t.when }}";
        sdf_cond : "{{ t.sdf_cond }}";
{% endif %}
{% for kind, tab in t.tables %}
{{ lut(kind, tab) }}
{% endfor %}
      }
{% endfor %}
{% for ip in p.internal_power %}
      internal_power () {
        related_pin : "{{ ip.related_pin }}";
{% if ip.when %}
        when : "{{ ip.when }}";
{% endif %}
{{ lut("rise_power", ip.rise) }}{{ lut("fall_power", ip.fall) }}
      }
{% endfor %}
    }
{% endfor %}
  }
