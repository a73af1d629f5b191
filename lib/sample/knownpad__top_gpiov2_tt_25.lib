/* knownpad__top_gpiov2_tt_25: sky130_fd_io__top_gpiov2 at tt:25, written by knownpad.liberty.
   Every table value and capacitance is measured in ngspice on sky130_fd_io__top_gpiov2.extracted.spice (extracted).
   Units, thresholds and supplies come from the kit header sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.
   The capacitance of PAD is the bias average of its junction law with the driver off (knownpad cv).
   The load index is the net total: the outside load plus the capacitance of PAD given below. */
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
  lu_table_template ("out_pad_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("2.95979, 11.95979");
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
      capacitance : 0.17008;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.162224;
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0375094;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0224756;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0249165;
    }
    pin ("DM[2]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00687961;
    }
    pin ("DM[1]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00598604;
    }
    pin ("DM[0]") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00959915;
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0162707;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.0111199;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.0374971;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0636014;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.0303135;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.00586721;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00757557;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.00543736;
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
      capacitance : 0.0069039;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0264515;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.0411255;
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
        cell_rise ("out_pad_2x2") {
          values ("3.62928, 4.79972", \
                  "3.81706, 4.99103");
        }
        rise_transition ("out_pad_2x2") {
          values ("1.36778, 1.67567", \
                  "1.36781, 1.6757");
        }
        cell_fall ("out_pad_2x2") {
          values ("3.87724, 5.11929", \
                  "4.30084, 5.54455");
        }
        fall_transition ("out_pad_2x2") {
          values ("1.07208, 2.00733", \
                  "1.07189, 2.00716");
        }
      }
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.99713;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.99713;
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 1.9949;
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.0173109;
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
      capacitance : 0.00722006;
    }
  }
}
