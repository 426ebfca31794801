{# One cell group, for gates and sequential cells alike (hapgem/liberty/write.py builds `c`). #}
{% from "tables.j2" import lut %}
  cell ("{{ c.name }}") {
{% if c.note %}
    /* {{ c.note }} */
{% endif %}
    area : {{ c.area | num }};
{% if c.clock_gating_integrated_cell %}
    clock_gating_integrated_cell : "{{ c.clock_gating_integrated_cell }}";
{% endif %}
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
{% if c.seq %}
    {{ c.seq.group }} ("{{ c.seq.names[0] }}", "{{ c.seq.names[1] }}") {
{% for k, v in c.seq.attrs %}
      {{ k }} : "{{ v }}";
{% endfor %}
    }
{% endif %}
{% if c.statetable %}
    statetable ("{{ c.statetable.inputs }}", "{{ c.statetable.internal }}") {
      table : "{{ c.statetable.rows | join(', ') }}";
    }
    pin ("{{ c.statetable.internal }}") {
      direction : internal;
      internal_node : "{{ c.statetable.internal }}";
      related_power_pin : "{{ c.power_pin }}";
      related_ground_pin : "{{ c.ground_pin }}";
    }
{% endif %}
{% for p in c.inputs %}
    pin ("{{ p.name }}") {
      direction : input;
{% for k, v in p.attrs %}
      {{ k }} : {{ v }};
{% endfor %}
      related_power_pin : "{{ c.power_pin }}";
      related_ground_pin : "{{ c.ground_pin }}";
      capacitance : {{ p.capacitance | num }};
      rise_capacitance : {{ p.rise_capacitance | num }};
      fall_capacitance : {{ p.fall_capacitance | num }};
      max_transition : {{ p.max_transition | num }};
{% for h in p.hidden %}
      internal_power () {
{% if h.when %}
        when : "{{ h.when }}";
{% endif %}
{{ lut("rise_power", h.rise) }}{{ lut("fall_power", h.fall) }}
      }
{% endfor %}
{% for t in p.timing %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_type : {{ t.timing_type }};
{% for kind, tab in t.tables %}
{{ lut(kind, tab) }}
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
{% for p in c.outputs %}
    pin ("{{ p.name }}") {
      direction : output;
{% for k, v in p.attrs %}
      {{ k }} : {{ '"%s"' % v if k.endswith('function') else v }};
{% endfor %}
      related_power_pin : "{{ c.power_pin }}";
      related_ground_pin : "{{ c.ground_pin }}";
      max_capacitance : {{ p.max_capacitance | num }};
      max_transition : {{ p.max_transition | num }};
{% for t in p.timing %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_sense : {{ t.timing_sense }};
        timing_type : {{ t.timing_type }};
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
{% for kind, tab in ip.tables %}
{{ lut(kind, tab) }}
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
