library (made_up_inv_slew_50) {
  comment : "made-up cell for the mapping tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 50;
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
  lu_table_template (slew_50_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50");
    index_2 ("0.5, 5");
  }
  cell (MADEUP_INVx2) {
    area : 0.044;
    pin (A) {
      direction : input;
      max_transition : 50;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_50_2x2) {
          values ( \
            "8, 40", \
            "20, 52" \
          );
        }
        rise_transition (slew_50_2x2) {
          values ( \
            "6, 40", \
            "20, 48" \
          );
        }
        cell_fall (slew_50_2x2) {
          values ( \
            "8, 40", \
            "20, 52" \
          );
        }
        fall_transition (slew_50_2x2) {
          values ( \
            "5, 35", \
            "18, 42" \
          );
        }
      }
    }
  }
}
