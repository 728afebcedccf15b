library (ugrafit_TINYx1_tt) {
  comment : "when bound case, made-up tables";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 101;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x2_d52f2ac5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 51, 101");
    index_2 ("0.2, 1");
  }
  lu_table_template (delay_template_2x2_f2e2f700) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 101");
    index_2 ("0.2, 1");
  }
  cell (TINYx1) {
    area : 0.1;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 101;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 101;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      max_capacitance : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x2_d52f2ac5) {
          index_1 ("1, 51, 101");
          index_2 ("0.2, 1");
          values ( \
            "15.0001, 25", \
            "55, 64.5", \
            "95, 104" \
          );
        }
        rise_transition (delay_template_3x2_d52f2ac5) {
          index_1 ("1, 51, 101");
          index_2 ("0.2, 1");
          values ( \
            "3, 9", \
            "13, 19", \
            "23, 29" \
          );
        }
        cell_fall (delay_template_3x2_d52f2ac5) {
          index_1 ("1, 51, 101");
          index_2 ("0.2, 1");
          values ( \
            "8, 12", \
            "18, 22", \
            "28, 32" \
          );
        }
        fall_transition (delay_template_3x2_d52f2ac5) {
          index_1 ("1, 51, 101");
          index_2 ("0.2, 1");
          values ( \
            "4, 7", \
            "14, 17", \
            "24, 27" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(B)";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "10.0001, 20", \
            "90, 99" \
          );
        }
        rise_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "3, 9", \
            "23, 29" \
          );
        }
        cell_fall (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "8, 12", \
            "28, 32" \
          );
        }
        fall_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "4, 7", \
            "24, 27" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B)";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "5.0001, 15", \
            "85, 94" \
          );
        }
        rise_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "3, 9", \
            "23, 29" \
          );
        }
        cell_fall (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "8, 12", \
            "28, 32" \
          );
        }
        fall_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "4, 7", \
            "24, 27" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "7, 11", \
            "27, 31" \
          );
        }
        rise_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "3, 9", \
            "23, 29" \
          );
        }
        cell_fall (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "8, 12", \
            "28, 32" \
          );
        }
        fall_transition (delay_template_2x2_f2e2f700) {
          index_1 ("1, 101");
          index_2 ("0.2, 1");
          values ( \
            "4, 7", \
            "24, 27" \
          );
        }
      }
    }
  }
}
