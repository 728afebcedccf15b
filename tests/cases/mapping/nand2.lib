library (made_up_nand2) {
  comment : "made-up cell for the mapping tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50");
    index_2 ("0.5, 5");
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50");
    index_2 ("0.5, 2, 5");
  }
  cell (MADEUP_NAND2xp33) {
    area : 0.058;
    pin (A) {
      direction : input;
      capacitance : 0.62;
    }
    pin (B) {
      direction : input;
      capacitance : 0.64;
    }
    pin (Y) {
      direction : output;
      function : "(!(A * B))";
      max_capacitance : 5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "10, 44", \
            "22, 56" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "6, 40", \
            "20, 48" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "10, 44", \
            "22, 56" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "5, 35", \
            "18, 42" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "11, 25, 46", \
            "23, 37, 58" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "6, 20, 40", \
            "20, 32, 48" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "11, 25, 46", \
            "23, 37, 58" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "5, 18, 35", \
            "18, 28, 42" \
          );
        }
      }
    }
  }
}
