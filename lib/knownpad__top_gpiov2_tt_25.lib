/* knownpad__top_gpiov2_tt_25: sky130_fd_io__top_gpiov2 at tt:25, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on sky130_fd_io__top_gpiov2.extracted.spice (extracted).
   Units, thresholds and supplies come from the kit header sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.
   The capacitance of PAD is the bias average of its junction law with the driver off (knownpad cv).
   The load index is the net total: the outside load plus the capacitance of PAD given below.
   The table of IN from PAD is indexed by the load on IN alone, and PAD is driven by an ideal ramp in its
   bench.
   three_state_disable ends when the current that the driver gives PAD, held at half of VDDIO by an ideal
   source, has fallen to 0.1 % of its on value (the header's zstate_leak_threshold_pct).
   PAD does not move in that bench, so the disable's
   transitions are scalar zeros, which no check judges. */
library ("knownpad__top_gpiov2_tt_25") {
  define (zstate_leak_threshold_pct, library, string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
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
  zstate_leak_threshold_pct : "0.1";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VSS, 0);
  voltage_map (VCCD, 1.8);
  voltage_map (VCCHIB, 1.8);
  voltage_map (VDDA, 3.3);
  voltage_map (VDDIO, 3.3);
  voltage_map (VDDIO_Q, 3.3);
  voltage_map (VSSA, 0);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSWITCH, 3.3);
  operating_conditions ("tt_25C_1p8v") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_25C_1p8v";
  lu_table_template ("out_pad_3x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("1.96979, 2.95979, 4.95979, 6.95979, 10.70979, 14.45979, 21.95979, 36.95979, 51.95979");
  }
  lu_table_template ("oe_n_enable_3x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("1.96979, 2.95979, 4.95979, 6.95979, 10.70979, 14.45979, 21.95979, 36.95979, 51.95979");
  }
  lu_table_template ("oe_n_disable_3") {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.4, 1.5");
  }
  lu_table_template ("pad_in_5x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5, 6, 25");
    index_2 ("0.01, 0.1, 0.5, 1.4");
  }

  cell ("sky130_fd_io__top_gpiov2") {
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    area : 16000;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VCCHIB) {
      voltage_name : VCCHIB;
      pg_type : primary_power;
    }
    pg_pin (VDDA) {
      voltage_name : VDDA;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VDDIO_Q) {
      voltage_name : VDDIO_Q;
      pg_type : primary_power;
    }
    pg_pin (VSSA) {
      voltage_name : VSSA;
      pg_type : primary_ground;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO_Q) {
      voltage_name : VSSIO_Q;
      pg_type : primary_ground;
    }
    pg_pin (VSWITCH) {
      voltage_name : VSWITCH;
      pg_type : primary_power;
    }
    pin ("AMUXBUS_A") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.166521;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.158665;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0385524;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0228793;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0253828;
    }
    pin ("DM[2]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00713142;
    }
    pin ("DM[1]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00633063;
    }
    pin ("DM[0]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00984737;
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0191401;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0118355;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0419655;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0635937;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0340212;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0103276;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00780977;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00563699;
    }
    pin ("IN") {
      direction : output;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      max_capacitance : 1.4;
      function : "PAD";
      timing () {
        related_pin : "PAD";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("pad_in_5x4") {
          values ("1.29211, 1.36991, 1.7015, 2.44064", \
                  "1.40363, 1.48154, 1.81313, 2.55231", \
                  "1.68427, 1.76219, 2.09366, 2.83291", \
                  "2.48741, 2.56529, 2.89691, 3.63597", \
                  "5.06604, 5.14396, 5.47558, 6.21554");
        }
        rise_transition ("pad_in_5x4") {
          values ("0.0905022, 0.187857, 0.635202, 1.64395", \
                  "0.0903843, 0.187911, 0.636141, 1.64407", \
                  "0.0904175, 0.187815, 0.636874, 1.64398", \
                  "0.0903406, 0.187892, 0.634888, 1.64415", \
                  "0.0903439, 0.187917, 0.641684, 1.6606");
        }
        cell_fall ("pad_in_5x4") {
          values ("1.47036, 1.54613, 1.77478, 2.18937", \
                  "1.54888, 1.62464, 1.85386, 2.26816", \
                  "1.93543, 2.01129, 2.24036, 2.65431", \
                  "3.10175, 3.17767, 3.40717, 3.82139", \
                  "7.3297, 7.40719, 7.63717, 8.05208");
        }
        fall_transition ("pad_in_5x4") {
          values ("0.0972421, 0.157972, 0.376557, 0.861452", \
                  "0.0974873, 0.157577, 0.376696, 0.861566", \
                  "0.0973554, 0.157803, 0.376587, 0.86137", \
                  "0.0977401, 0.158164, 0.377299, 0.861375", \
                  "0.0978771, 0.158806, 0.376985, 0.863271");
        }
      }
    }
    pin ("IN_H") {
      direction : output;
      related_power_pin : VDDIO_Q;
      related_ground_pin : VSSD;
      function : "PAD";
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00715734;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0268651;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0420917;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      is_pad : true;
      capacitance : 1.95979;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("out_pad_3x9") {
          values ("3.17878, 3.59844, 4.03148, 4.2942, 4.66648, 4.97375, 5.51959, 6.54374, 7.54951", \
                  "3.30442, 3.72135, 4.15545, 4.41472, 4.7862, 5.08882, 5.6201, 6.64983, 7.65455", \
                  "3.44279, 3.8603, 4.29526, 4.55739, 4.92782, 5.23627, 5.7817, 6.83351, 7.8447");
        }
        rise_transition ("out_pad_3x9") {
          values ("1.24367, 1.3678, 1.47444, 1.50124, 1.60712, 1.84029, 2.44801, 3.86222, 5.32188", \
                  "1.24366, 1.36781, 1.47448, 1.50124, 1.60695, 1.84023, 2.44788, 3.85344, 5.32929", \
                  "1.24367, 1.36777, 1.47445, 1.50129, 1.60709, 1.84059, 2.44796, 3.85983, 5.3561");
        }
        cell_fall ("out_pad_3x9") {
          values ("3.56229, 3.83425, 4.18796, 4.46994, 4.91392, 5.35727, 6.14303, 7.47838, 8.45601", \
                  "3.76297, 4.03502, 4.39185, 4.66446, 5.13029, 5.52147, 6.32885, 7.64961, 8.59665", \
                  "4.21376, 4.48672, 4.84103, 5.1214, 5.57392, 6.00464, 6.7857, 8.09275, 9.08997");
        }
        fall_transition ("out_pad_3x9") {
          values ("0.973169, 1.07211, 1.22522, 1.41962, 1.85314, 2.32355, 3.15438, 4.07359, 4.62264", \
                  "0.973117, 1.07204, 1.22516, 1.41952, 1.85306, 2.32347, 3.15424, 4.06817, 4.61956", \
                  "0.972951, 1.07171, 1.22473, 1.41921, 1.85288, 2.3232, 3.15366, 4.06283, 4.62129");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise ("oe_n_enable_3x9") {
          values ("3.22333, 3.64232, 4.09865, 4.36155, 4.72524, 5.05995, 5.59979, 6.6283, 7.64385", \
                  "3.42425, 3.84316, 4.29369, 4.55669, 4.93034, 5.23897, 5.77012, 6.80996, 7.77817", \
                  "3.87659, 4.29572, 4.74791, 5.01451, 5.38535, 5.69982, 6.2439, 7.26139, 8.26648");
        }
        rise_transition ("oe_n_enable_3x9") {
          values ("1.27132, 1.40355, 1.52422, 1.56146, 1.64361, 1.86282, 2.45919, 3.85671, 5.34715", \
                  "1.27133, 1.40358, 1.52407, 1.5612, 1.64365, 1.8621, 2.45973, 3.85699, 5.34759", \
                  "1.27131, 1.40352, 1.52424, 1.56132, 1.64373, 1.86211, 2.45923, 3.85669, 5.34774");
        }
        cell_fall ("oe_n_enable_3x9") {
          values ("3.86687, 4.18376, 4.55525, 4.8389, 5.28743, 5.73252, 6.53172, 7.88787, 8.87142", \
                  "4.06856, 4.38139, 4.75537, 5.03964, 5.48748, 5.90357, 6.70446, 8.06652, 9.00792", \
                  "4.52051, 4.83446, 5.2062, 5.49196, 5.94909, 6.38217, 7.16816, 8.50329, 9.4913");
        }
        fall_transition ("oe_n_enable_3x9") {
          values ("1.06061, 1.17111, 1.32211, 1.48127, 1.88639, 2.34513, 3.17626, 4.09927, 4.64644", \
                  "1.06062, 1.17106, 1.32206, 1.4813, 1.88645, 2.34543, 3.17712, 4.1033, 4.65198", \
                  "1.06061, 1.17109, 1.3221, 1.4812, 1.88646, 2.34548, 3.17716, 4.09775, 4.65179");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise ("oe_n_disable_3") {
          values ("2.36438, 2.49573, 2.63535");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("oe_n_disable_3") {
          values ("2.441, 2.57266, 2.71032");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.96244;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.96244;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.96237;
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.017545;
    }
    pin ("TIE_HI_ESD") {
      direction : output;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      function : "1";
    }
    pin ("TIE_LO_ESD") {
      direction : output;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      function : "0";
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00747156;
    }
  }
}
