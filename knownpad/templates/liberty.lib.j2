/* {{ library }}: {{ cell }} at {{ corner }}, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on {{ netlist_name }} ({{ netlist_class }}).
   Units, thresholds and supplies come from the kit header {{ header.library }}.
   The capacitance of PAD is the bias average of its junction law with the driver off (knownpad cv).
   The load index is the net total: the outside load plus the capacitance of PAD given below.{{ "" if disable or pad_in else " */" }}
{% if pad_in %}
   The table of IN from PAD is indexed by the load on IN alone, and PAD is driven by an ideal ramp in its
   bench.{{ "" if disable else " */" }}
{% endif %}
{% if disable %}
   three_state_disable ends when the current that the driver gives PAD, held at half of VDDIO by an ideal
   source, has fallen to {{ "%g" % header.zstate_leak_threshold_pct }} % of its on value (the header's zstate_leak_threshold_pct).
   PAD does not move in that bench, so the disable's
   transitions are scalar zeros, which no check judges. */
{% endif %}
library ("{{ library }}") {
  define (zstate_leak_threshold_pct, library, string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "{{ header.time_unit }}";
  voltage_unit : "{{ header.voltage_unit }}";
  current_unit : "{{ header.current_unit }}";
  leakage_power_unit : "{{ header.leakage_power_unit }}";
  pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : {{ header.input_threshold_pct_rise | num }};
  input_threshold_pct_fall : {{ header.input_threshold_pct_fall | num }};
  output_threshold_pct_rise : {{ header.output_threshold_pct_rise | num }};
  output_threshold_pct_fall : {{ header.output_threshold_pct_fall | num }};
  slew_lower_threshold_pct_rise : {{ header.slew_lower_threshold_pct_rise | num }};
  slew_lower_threshold_pct_fall : {{ header.slew_lower_threshold_pct_fall | num }};
  slew_upper_threshold_pct_rise : {{ header.slew_upper_threshold_pct_rise | num }};
  slew_upper_threshold_pct_fall : {{ header.slew_upper_threshold_pct_fall | num }};
  slew_derate_from_library : {{ header.slew_derate_from_library | num }};
  zstate_leak_threshold_pct : "{{ "%g" % header.zstate_leak_threshold_pct }}";
  nom_process : {{ header.nom_process | num }};
  nom_temperature : {{ temperature | num }};
  nom_voltage : {{ voltage | num }};
{% for name, volts in voltage_map.items() %}
  voltage_map ({{ name }}, {{ volts | num }});
{% endfor %}
  operating_conditions ("{{ conditions }}") {
    process : {{ header.nom_process | num }};
    temperature : {{ temperature | num }};
    voltage : {{ voltage | num }};
  }
  default_operating_conditions : "{{ conditions }}";
{% for template in templates %}
  lu_table_template ("{{ template.name }}") {
    variable_1 : input_net_transition;
{% if template.index_2 %}
    variable_2 : total_output_net_capacitance;
{% endif %}
    index_1 ("{{ template.index_1 | join(', ') }}");
{% if template.index_2 %}
    index_2 ("{{ template.index_2 | join(', ') }}");
{% endif %}
  }
{% endfor %}

  cell ("{{ cell }}") {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : {{ area | num }};
{% for pg in pg_pins %}
    pg_pin ({{ pg.name }}) {
      voltage_name : {{ pg.voltage_name }};
      pg_type : {{ pg.pg_type }};
    }
{% endfor %}
{% for pin in pins %}
    pin ("{{ pin.name }}") {
      direction : {{ pin.direction }};
      related_power_pin : {{ pin.related_power_pin }};
      related_ground_pin : {{ pin.related_ground_pin }};
{% if pin.is_pad %}
      is_pad : true;
{% endif %}
{% if pin.capacitance is not none %}
      capacitance : {{ pin.capacitance | num }};
{% endif %}
{% if pin.max_capacitance is not none %}
      max_capacitance : {{ pin.max_capacitance | num }};
{% endif %}
{% if pin.function %}
      function : "{{ pin.function }}";
{% endif %}
{% if pin.three_state %}
      three_state : "{{ pin.three_state }}";
{% endif %}
{% for arc in pin.arcs %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
        timing_type : {{ arc.timing_type }};
        timing_sense : {{ arc.timing_sense }};
{% for table in arc.tables %}
        {{ table.kind }} ("{{ table.template }}") {
          values ({{ table.rows | join(', \\\n                  ') }});
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
}
