  cell ({{ cell.name }}) {
    area : {{ cell.area | number }};
{% if cell.footprint is not none %}
    cell_footprint : "{{ cell.footprint }}";
{% endif %}
{% for pin in cell.pins %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
{% if pin.function is not none %}
      function : "{{ pin.function }}";
{% endif %}
{% if pin.three_state is not none %}
      three_state : "{{ pin.three_state }}";
{% endif %}
{% for attribute, value in pin.capacitances.items() %}
      {{ attribute }} : {{ value | number }};
{% endfor %}
{% if pin.max_capacitance is not none %}
      max_capacitance : {{ pin.max_capacitance | number }};
{% endif %}
{% if pin.max_transition is not none %}
      max_transition : {{ pin.max_transition | number }};
{% endif %}
{% for arc in pin.timing %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
{% if arc.timing_sense %}
        timing_sense : {{ arc.timing_sense }};
{% endif %}
        timing_type : {{ arc.timing_type }};
{% if arc.when is not none %}
        when : "{{ arc.when }}";
{% endif %}
{% if arc.sdf_cond is not none %}
        sdf_cond : "{{ arc.sdf_cond }}";
{% endif %}
{% for table in arc.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
