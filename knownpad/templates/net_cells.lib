/* Stand-in cells around one RC net, for OpenSTA's pi model of the net.
   SNK's pin has no capacitance, so the pi model holds only the wiring. */
library (net_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (slew_load_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.01, 10");
  }

  cell (DRV) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_load_2x2) {
          values ("0.05, 1.05", "0.1, 1.1");
        }
        cell_fall (slew_load_2x2) {
          values ("0.05, 1.05", "0.1, 1.1");
        }
        rise_transition (slew_load_2x2) {
          values ("0.02, 2.0", "0.05, 2.05");
        }
        fall_transition (slew_load_2x2) {
          values ("0.02, 2.0", "0.05, 2.05");
        }
      }
    }
  }

  cell (SNK) {
    pin (A) {
      direction : input;
      capacitance : 0;
    }
  }
}
