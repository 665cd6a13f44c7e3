{# A Liberty library: the header mirrors the kit's conventions (units, trip points, templates, PVT,
   driver waveform) so Igra's numbers mean what the kit's mean; every table below is Igra's. #}
{% macro table(t, indent) %}
{{ indent }}{{ t.name }} ({{ t.template }}) {
{% for ix in t.index %}
{{ indent }}  index_{{ loop.index }} ("{{ ix | numbers }}");
{% endfor %}
{{ indent }}  values ( \
{% for row in t.rows() %}
{{ indent }}    "{{ row }}"{{ ', \\' if not loop.last else ' \\' }}
{% endfor %}
{{ indent }}  );
{{ indent }}}
{% endmacro %}
/*
{% for line in comment %}
  {{ line }}
{% endfor %}
*/
library ({{ name }}) {
  delay_model : table_lookup;
  capacitive_load_unit ({{ '%g' % c.capacitive_load_unit[0] }},{{ c.capacitive_load_unit[1] }});
{% for k, v in c.string_units %}
  {{ k }} : "{{ v }}";
{% endfor %}
{% for n, v in c.voltage_map %}
  voltage_map ({{ n }}, {{ '%g' % v }});
{% endfor %}
{% for k, v in c.defaults %}
  {{ k }} : {{ v }};
{% endfor %}
{% for k, v in c.thresholds %}
  {{ k }} : {{ '%g' % v }};
{% endfor %}
  slew_derate_from_library : {{ '%g' % c.slew_derate }};
  nom_process : {{ '%g' % c.nom_process }};
  nom_temperature : {{ '%g' % c.nom_temperature }};
  nom_voltage : {{ '%g' % c.nom_voltage }};
  operating_conditions ({{ c.operating_conditions[0] }}) {
    process : {{ '%g' % c.operating_conditions[1] }};
    temperature : {{ '%g' % c.operating_conditions[2] }};
    voltage : {{ '%g' % c.operating_conditions[3] }};
  }
  default_operating_conditions : {{ c.operating_conditions[0] }};
{% for t in c.templates %}
  {{ t.kind }} ({{ t.name }}) {
{% for v in t.variables %}
    variable_{{ loop.index }} : {{ v }};
{% endfor %}
{% for ix in t.indices %}
    index_{{ loop.index }} ("{{ ix | numbers }}");
{% endfor %}
  }
{% endfor %}
{% for kind, vname, attrs in c.io_voltages %}
  {{ kind }} ({{ vname }}) {
{% for k, v in attrs %}
    {{ k }} : {{ '%g' % v }};
{% endfor %}
  }
{% endfor %}
{% for w in c.driver_waveforms %}
  normalized_driver_waveform ({{ w.template }}) {
{% if w.name %}
    driver_waveform_name : "{{ w.name }}";
{% endif %}
    index_1 ("{{ w.slews | numbers }}");
    index_2 ("{{ w.voltages | numbers }}");
    values ( \
{% for row in w.times %}
      "{{ row | numbers }}"{{ ', \\' if not loop.last else ' \\' }}
{% endfor %}
    );
  }
{% endfor %}
{% for cell in cells %}

{% if cell.comment %}
  /* {{ cell.comment }} */
{% endif %}
  cell ({{ cell.name }}) {
{% if cell.area is not none %}
    area : {{ '%g' % cell.area }};
{% endif %}
{% for k, v in cell.attributes %}
    {{ k }} : {{ v }};
{% endfor %}
    pg_pin ({{ cell.power }}) {
      pg_type : primary_power;
      voltage_name : "{{ cell.power_voltage }}";
    }
    pg_pin ({{ cell.ground }}) {
      pg_type : primary_ground;
      voltage_name : "{{ cell.ground_voltage }}";
    }
{% for g in cell.groups %}
    {{ g.head }} {
{% for k, v in g.attributes %}
      {{ k }} : {{ v }};
{% endfor %}
    }
{% endfor %}
{% for pin in cell.pins %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
{% if pin.direction != 'internal' %}
      related_power_pin : {{ cell.power }};
      related_ground_pin : {{ cell.ground }};
{% endif %}
{% for k, v in pin.attributes %}
{% if v.startswith('(') %}
      {{ k }} {{ v }};
{% else %}
      {{ k }} : {{ v }};
{% endif %}
{% endfor %}
{% for t in pin.timings %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_type : {{ t.timing_type }};
{% if t.timing_sense %}
        timing_sense : {{ t.timing_sense }};
{% endif %}
{% if t.when %}
        when : "{{ t.when }}";
{% endif %}
{% for tb in t.tables %}
{{ table(tb, '        ') }}
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
{% endfor %}
}
