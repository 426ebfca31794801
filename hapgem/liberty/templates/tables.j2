{# The table macros of every Liberty template: one table group (index_1, index_2, values). #}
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
