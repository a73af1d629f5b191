/* knownpad__top_gpiov2_tt_25: sky130_fd_io__top_gpiov2 at tt:25, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on sky130_fd_io__top_gpiov2.extracted.spice (extracted).
   Units, thresholds and supplies come from the kit header sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.
   The load index is the net total: the outside load plus the capacitance of PAD given below. */
library ("knownpad__top_gpiov2_tt_25") {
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
    index_2 ("1.97208, 2.96208, 4.96208, 6.96208, 10.7121, 14.4621, 21.9621, 36.9621, 51.9621");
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
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0385527;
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
      capacitance : 0.0253829;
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
      capacitance : 0.0191919;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0118422;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0419663;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0635935;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0340213;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0103278;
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
      function : "PAD";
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
      capacitance : 0.0268652;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0420918;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      is_pad : true;
      capacitance : 1.96208;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("out_pad_3x9") {
          values ("3.17836, 3.59821, 4.03118, 4.29392, 4.66618, 4.97326, 5.52022, 6.54512, 7.54908", \
                  "3.30398, 3.72112, 4.15515, 4.41443, 4.7859, 5.08853, 5.61979, 6.64863, 7.6542", \
                  "3.44235, 3.86007, 4.29495, 4.55705, 4.92737, 5.23584, 5.78166, 6.83314, 7.84061");
        }
        rise_transition ("out_pad_3x9") {
          values ("1.24334, 1.36759, 1.47433, 1.50116, 1.60701, 1.84014, 2.44793, 3.86311, 5.3189", \
                  "1.24334, 1.36758, 1.47435, 1.50115, 1.60683, 1.84012, 2.44775, 3.85378, 5.32898", \
                  "1.24335, 1.36756, 1.47433, 1.50121, 1.607, 1.84046, 2.44785, 3.85999, 5.35598");
        }
        cell_fall ("out_pad_3x9") {
          values ("3.56108, 3.83108, 4.18397, 4.46567, 4.90949, 5.35283, 6.13886, 7.45023, 8.45054", \
                  "3.76176, 4.03186, 4.38787, 4.66021, 5.12586, 5.51701, 6.32436, 7.64548, 8.59262", \
                  "4.21255, 4.48359, 4.83704, 5.11715, 5.56949, 5.99276, 6.78117, 8.08828, 9.08436");
        }
        fall_transition ("out_pad_3x9") {
          values ("0.968976, 1.06758, 1.22163, 1.41742, 1.85178, 2.32278, 3.15387, 4.07264, 4.6219", \
                  "0.968952, 1.0675, 1.2215, 1.41727, 1.85169, 2.32264, 3.15367, 4.06764, 4.61903", \
                  "0.968775, 1.06723, 1.22117, 1.41691, 1.85155, 2.32259, 3.15313, 4.06236, 4.62055");
        }
      }
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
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
