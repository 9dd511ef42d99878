library ({{ name }}) {
{% if comment %}
  comment : "{{ comment }}";
{% endif %}
  delay_model : {{ header.delay_model }};
  time_unit : "{{ header.time_unit }}";
  voltage_unit : "{{ header.voltage_unit }}";
  current_unit : "{{ header.current_unit }}";
  capacitive_load_unit ({{ header.capacitive_load_unit[0] | number }}, {{ header.capacitive_load_unit[1] }});
  leakage_power_unit : "{{ header.leakage_power_unit }}";
  pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
{% for attribute, value in header.thresholds.items() %}
  {{ attribute }} : {{ value | number }};
{% endfor %}
  slew_derate_from_library : {{ header.slew_derate_from_library | number }};
  nom_process : {{ header.nom_process | number }};
  nom_temperature : {{ header.nom_temperature | number }};
  nom_voltage : {{ header.nom_voltage | number }};
  default_max_transition : {{ header.default_max_transition | number }};
  default_max_capacitance : {{ header.default_max_capacitance | number }};
  operating_conditions ({{ header.operating_conditions.name }}) {
    process : {{ header.operating_conditions.process | number }};
    temperature : {{ header.operating_conditions.temperature | number }};
    voltage : {{ header.operating_conditions.voltage | number }};
  }
  default_operating_conditions : {{ header.default_operating_conditions }};
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
{% for variable in template.variables %}
    variable_{{ loop.index }} : {{ variable }};
{% endfor %}
{% for index in template.indices %}
    index_{{ loop.index }} ("{{ index }}");
{% endfor %}
  }
{% endfor %}
{% for cell in cells %}
{% include "cell.lib.j2" %}
{% endfor %}
}
