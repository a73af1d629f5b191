/* knownpad__top_gpiov2_ff_n40: sky130_fd_io__top_gpiov2 at ff:-40, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on sky130_fd_io__top_gpiov2.extracted.spice (extracted).
   Units, thresholds and supplies come from the kit header sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.
   The capacitance of PAD is the bias average of its junction law with the driver off (knownpad cv).
   The load index is the net total: the outside load plus the capacitance of PAD given below.
   three_state_disable ends when the current that the driver gives PAD, held at half of VDDIO by an ideal
   source, has fallen to 0.1 % of its on value (the header's zstate_leak_threshold_pct).
   PAD does not move in that bench, so the disable's
   transitions are scalar zeros, which no check judges. */
library ("knownpad__top_gpiov2_ff_n40") {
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  voltage_map (VSS, 0);
  voltage_map (VCCD, 1.95);
  voltage_map (VCCHIB, 1.95);
  voltage_map (VDDA, 5.5);
  voltage_map (VDDIO, 5.5);
  voltage_map (VDDIO_Q, 5.5);
  voltage_map (VSSA, 0);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSWITCH, 5.5);
  operating_conditions ("ff_n40C_1p95v") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_n40C_1p95v";
  lu_table_template ("out_pad_3x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("1.90252, 2.89252, 6.89252, 10.64252, 14.39252, 21.89252, 51.89252");
  }
  lu_table_template ("oe_n_enable_3x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("1.90252, 2.89252, 6.89252, 10.64252, 14.39252, 21.89252, 51.89252");
  }
  lu_table_template ("oe_n_disable_3") {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.4, 1.5");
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
      capacitance : 0.162631;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.154775;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0387627;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0232163;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0254458;
    }
    pin ("DM[2]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00850723;
    }
    pin ("DM[1]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00856733;
    }
    pin ("DM[0]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0111899;
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0197781;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0123992;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0426472;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0638527;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0345593;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.00765022;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00902221;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00652713;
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
      capacitance : 0.00854836;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0299528;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0456313;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      is_pad : true;
      capacitance : 1.89252;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("out_pad_3x7") {
          values ("1.91058, 2.21841, 2.74089, 3.02566, 3.2854, 3.80565, 5.76285", \
                  "2.00802, 2.31681, 2.8364, 3.12386, 3.37902, 3.92224, 5.82183", \
                  "2.06573, 2.3746, 2.89641, 3.18096, 3.4366, 3.94896, 5.93182");
        }
        rise_transition ("out_pad_3x7") {
          values ("0.939907, 1.03407, 1.12197, 1.3147, 1.61625, 2.28986, 4.7774", \
                  "0.940108, 1.03395, 1.12195, 1.31494, 1.61613, 2.28984, 4.77833", \
                  "0.94004, 1.03388, 1.12226, 1.31495, 1.61546, 2.29031, 4.78272");
        }
        cell_fall ("out_pad_3x7") {
          values ("1.98917, 2.1551, 2.61604, 2.94666, 3.24171, 3.73787, 5.07043", \
                  "2.18365, 2.34343, 2.8009, 3.1303, 3.43196, 3.90996, 5.24914", \
                  "2.58803, 2.75094, 3.20756, 3.5409, 3.84004, 4.3353, 5.70148");
        }
        fall_transition ("out_pad_3x7") {
          values ("0.563911, 0.644627, 0.978396, 1.28671, 1.56701, 1.94384, 2.88533", \
                  "0.563787, 0.644326, 0.978239, 1.28684, 1.56747, 1.94422, 2.88643", \
                  "0.563148, 0.643736, 0.977578, 1.28621, 1.56744, 1.94327, 2.88609");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise ("oe_n_enable_3x7") {
          values ("1.92901, 2.24363, 2.77659, 3.06613, 3.31785, 3.83712, 5.79558", \
                  "2.1229, 2.43315, 2.96128, 3.2432, 3.5018, 4.00895, 5.96428", \
                  "2.5281, 2.8406, 3.3663, 3.65178, 3.90766, 4.4271, 6.41426");
        }
        rise_transition ("oe_n_enable_3x7") {
          values ("0.953375, 1.05453, 1.15281, 1.33132, 1.62421, 2.29122, 4.7834", \
                  "0.953425, 1.05463, 1.15326, 1.33079, 1.62372, 2.29145, 4.77929", \
                  "0.953377, 1.05463, 1.15356, 1.33085, 1.62423, 2.29084, 4.7829");
        }
        cell_fall ("oe_n_enable_3x7") {
          values ("2.17811, 2.34802, 2.8184, 3.15468, 3.45797, 3.95251, 5.31348", \
                  "2.37195, 2.53669, 3.00202, 3.33495, 3.63799, 4.12659, 5.46664", \
                  "2.77659, 2.94402, 3.40809, 3.74554, 4.0447, 4.54947, 5.9177");
        }
        fall_transition ("oe_n_enable_3x7") {
          values ("0.609815, 0.689332, 1.0012, 1.30417, 1.58298, 1.96179, 2.90161", \
                  "0.609876, 0.689324, 1.00135, 1.30418, 1.58335, 1.96151, 2.90188", \
                  "0.609816, 0.689349, 1.00122, 1.30389, 1.58215, 1.96285, 2.90167");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise ("oe_n_disable_3") {
          values ("1.45553, 1.55414, 1.61133");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        cell_fall ("oe_n_disable_3") {
          values ("1.5415, 1.64, 1.69698");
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
      capacitance : 1.88967;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.88967;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.8915;
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0187566;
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
      capacitance : 0.00884455;
    }
  }
}
