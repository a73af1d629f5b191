/* knownpad__top_gpiov2_ss_125: sky130_fd_io__top_gpiov2 at ss:125, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on sky130_fd_io__top_gpiov2.extracted.spice (extracted).
   Units, thresholds and supplies come from the kit header sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.
   The capacitance of PAD is the bias average of its junction law with the driver off (knownpad cv).
   The load index is the net total: the outside load plus the capacitance of PAD given below.
   The table of IN from PAD is indexed by the load on IN alone, and PAD is driven by an ideal ramp in its
   bench.
   three_state_disable ends when the current that the driver gives PAD, held at half of VDDIO by an ideal
   source, has fallen to 0.1 % of its on value (the header's zstate_leak_threshold_pct).
   PAD does not move in that bench, so the disable's
   transitions are scalar zeros, which no check judges. */
library ("knownpad__top_gpiov2_ss_125") {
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
  nom_temperature : 125;
  nom_voltage : 1.6;
  voltage_map (VSS, 0);
  voltage_map (VCCD, 1.6);
  voltage_map (VCCHIB, 1.6);
  voltage_map (VDDA, 3);
  voltage_map (VDDIO, 3);
  voltage_map (VDDIO_Q, 3);
  voltage_map (VSSA, 0);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSWITCH, 3);
  operating_conditions ("ss_125C_1p6v") {
    process : 1;
    temperature : 125;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_125C_1p6v";
  lu_table_template ("out_pad_3x9") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("2.02384, 3.01384, 5.01384, 7.01384, 10.76384, 14.51384, 22.01384, 37.01384, 52.01384");
  }
  lu_table_template ("oe_n_enable_3x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("2.02384, 3.01384, 5.01384, 7.01384, 14.51384, 22.01384, 37.01384, 52.01384");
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
      capacitance : 0.16873;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.160866;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0383075;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0227853;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.025149;
    }
    pin ("DM[2]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00708964;
    }
    pin ("DM[1]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0063142;
    }
    pin ("DM[0]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00980462;
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0188935;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0117688;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0418144;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0644982;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0339236;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.00731597;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00776319;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00558097;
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
          values ("1.83822, 1.93809, 2.35002, 3.26803", \
                  "1.9486, 2.04863, 2.46083, 3.37886", \
                  "2.28402, 2.38391, 2.79604, 3.71411", \
                  "3.34044, 3.44046, 3.85242, 4.77051", \
                  "6.61983, 6.71988, 7.13197, 8.0518");
        }
        rise_transition ("pad_in_5x4") {
          values ("0.122316, 0.242375, 0.800687, 2.06536", \
                  "0.122618, 0.242086, 0.80089, 2.06537", \
                  "0.122321, 0.242371, 0.800793, 2.06554", \
                  "0.122603, 0.2421, 0.801476, 2.06565", \
                  "0.122601, 0.242376, 0.803761, 2.0819");
        }
        cell_fall ("pad_in_5x4") {
          values ("2.06429, 2.17649, 2.51502, 3.13457", \
                  "2.14121, 2.25378, 2.59249, 3.21388", \
                  "2.54129, 2.65405, 2.99272, 3.61589", \
                  "3.70708, 3.82057, 4.15954, 4.78245", \
                  "7.69183, 7.80725, 8.14644, 8.77093");
        }
        fall_transition ("pad_in_5x4") {
          values ("0.145527, 0.237063, 0.574153, 1.33561", \
                  "0.145922, 0.236948, 0.574062, 1.33521", \
                  "0.146027, 0.237607, 0.573272, 1.33536", \
                  "0.147345, 0.238243, 0.573149, 1.33488", \
                  "0.147777, 0.23918, 0.576486, 1.34715");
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
      capacitance : 0.00711602;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0275154;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0426171;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      is_pad : true;
      capacitance : 2.01384;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("out_pad_3x9") {
          values ("4.51456, 5.03694, 5.79115, 6.21471, 6.76923, 7.21535, 7.99335, 9.4177, 10.829", \
                  "4.66752, 5.18992, 5.94565, 6.36988, 6.92822, 7.37892, 8.14734, 9.57336, 10.9687", \
                  "4.90967, 5.43205, 6.18776, 6.61213, 7.16911, 7.61757, 8.394, 9.81498, 11.2618");
        }
        rise_transition ("out_pad_3x9") {
          values ("1.77073, 2.01622, 2.26816, 2.38296, 2.51062, 2.77603, 3.55857, 5.47185, 7.53032", \
                  "1.77077, 2.01623, 2.2681, 2.38292, 2.51056, 2.77601, 3.55902, 5.4712, 7.53002", \
                  "1.77074, 2.01623, 2.26811, 2.38289, 2.51087, 2.77558, 3.55878, 5.47159, 7.53009");
        }
        cell_fall ("out_pad_3x9") {
          values ("5.11069, 5.53617, 6.06641, 6.46985, 7.10953, 7.6783, 8.77211, 10.7126, 12.186", \
                  "5.30773, 5.73336, 6.2613, 6.6655, 7.29774, 7.88687, 8.96159, 10.8665, 12.3551", \
                  "5.81434, 6.23998, 6.76874, 7.16918, 7.80599, 8.38893, 9.48344, 11.3882, 12.8709");
        }
        fall_transition ("out_pad_3x9") {
          values ("1.42898, 1.59733, 1.84066, 2.09722, 2.68543, 3.33431, 4.55844, 6.04925, 6.94929", \
                  "1.42889, 1.59724, 1.84055, 2.09715, 2.6851, 3.33391, 4.55791, 6.05143, 6.95324", \
                  "1.42891, 1.59717, 1.84036, 2.09685, 2.68512, 3.33371, 4.55772, 6.04663, 6.95172");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise ("oe_n_enable_3x8") {
          values ("4.60207, 5.11405, 5.89607, 6.33183, 7.34869, 8.10459, 9.5263, 10.9119", \
                  "4.79901, 5.3113, 6.09071, 6.52679, 7.52984, 8.30429, 9.7188, 11.1142", \
                  "5.3072, 5.8192, 6.59994, 7.03196, 8.04286, 8.8248, 10.2247, 11.6146");
        }
        rise_transition ("oe_n_enable_3x8") {
          values ("1.7994, 2.0594, 2.32824, 2.45671, 2.82087, 3.58054, 5.47621, 7.53037", \
                  "1.79943, 2.05943, 2.3282, 2.45665, 2.82092, 3.58039, 5.47723, 7.52252", \
                  "1.79939, 2.05942, 2.32824, 2.45675, 2.82085, 3.57946, 5.47664, 7.52991");
        }
        cell_fall ("oe_n_enable_3x8") {
          values ("5.53017, 6.00573, 6.56776, 6.98118, 8.21643, 9.29362, 11.2444, 12.744", \
                  "5.72787, 6.2026, 6.76351, 7.178, 8.4021, 9.48824, 11.4404, 12.9463", \
                  "6.23526, 6.71, 7.27156, 7.68247, 8.91331, 10.0142, 11.9437, 13.4411");
        }
        fall_transition ("oe_n_enable_3x8") {
          values ("1.53827, 1.72288, 1.9745, 2.19557, 3.36797, 4.58496, 6.08158, 6.98781", \
                  "1.53826, 1.72285, 1.97452, 2.19543, 3.36801, 4.58535, 6.08127, 6.98369", \
                  "1.5383, 1.72285, 1.97452, 2.19564, 3.36794, 4.58562, 6.08611, 6.98216");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise ("oe_n_disable_3") {
          values ("3.39804, 3.554, 3.79864");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("oe_n_disable_3") {
          values ("3.37285, 3.52751, 3.77281");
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
      capacitance : 2.02329;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 2.02329;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 2.02269;
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0174984;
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
      capacitance : 0.00742971;
    }
  }
}
