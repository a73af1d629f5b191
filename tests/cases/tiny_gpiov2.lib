library ("tiny_gpiov2_case") {
	delay_model : "table_lookup";
	voltage_unit : "1V";
	current_unit : "1mA";
	leakage_power_unit : "1nW";
	pulling_resistance_unit : "1kohm";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, "pf");
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	zstate_leak_threshold_pct : "0.1";
	slew_derate_from_library : 1.000000;
	nom_process : 1.000000;
	nom_temperature : 25.000000;
	nom_voltage : 1.800000;
	voltage_map("VCCD", 1.8);
	voltage_map("VCCHIB", 1.8);
	voltage_map("VDDA", 3.3);
	voltage_map("VDDIO", 3.3);
	voltage_map("VDDIO_Q", 3.3);
	voltage_map("VSWITCH", 3.3);
	voltage_map("VSSA", 0.0);
	voltage_map("VSSD", 0.0);
	voltage_map("VSSIO", 0.0);
	voltage_map("VSSIO_Q", 0.0);
	operating_conditions ("tiny_1p80v_x_3p30v_025C") {
		process : 1.000000;
		temperature : 25.000000;
		voltage : 1.800000;
	}
	lu_table_template ("del_2_2") {
		variable_1 : "input_net_transition";
		index_1("1, 2");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pg_pin (VCCD) { voltage_name : "VCCD"; pg_type : "primary_power"; }
		pg_pin (VCCHIB) { voltage_name : "VCCHIB"; pg_type : "primary_power"; }
		pg_pin (VDDA) { voltage_name : "VDDA"; pg_type : "primary_power"; }
		pg_pin (VDDIO) { voltage_name : "VDDIO"; pg_type : "primary_power"; }
		pg_pin ("VDDIO_Q") { voltage_name : "VDDIO_Q"; pg_type : "primary_power"; }
		pg_pin (VSWITCH) { voltage_name : "VSWITCH"; pg_type : "primary_power"; }
		pg_pin (VSSA) { voltage_name : "VSSA"; pg_type : "primary_ground"; }
		pg_pin (VSSD) { voltage_name : "VSSD"; pg_type : "primary_ground"; }
		pg_pin (VSSIO) { voltage_name : "VSSIO"; pg_type : "primary_ground"; }
		pg_pin ("VSSIO_Q") { voltage_name : "VSSIO_Q"; pg_type : "primary_ground"; }
		pin (OUT) {
			direction : "input";
			related_power_pin : "VCCD";
			related_ground_pin : "VSSD";
		}
		pin (PAD) {
			direction : "inout";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
			capacitance : 1.000000;
			timing () {
				related_pin : "OUT";
				when : "(  !OE_N & !SLOW )";
				cell_rise ("del_2_2") {
					index_1("0.1, 0.5");
					index_2("1.0, 3.0");
					values("1.0, 2.0", \
					  "4.0, 7.0");
				}
				rise_transition (scalar) {
					values("0.5");
				}
			}
			timing () {
				related_pin : "OUT";
				when : "!OE_N & SLOW";
				cell_rise ("del_2_2") {
					index_1("0.1, 0.5");
					index_2("1.0, 3.0");
					values("10.0, 20.0", \
					  "40.0, 70.0");
				}
			}
		}
	}
}
