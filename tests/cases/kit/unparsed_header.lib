/* Made-up library with a header statement that lost its semicolon. */
library (tiny_test_library) {
  comment : "";
  date : "$Date: none $";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ps"
  voltage_unit : "1V";
  voltage_map (VDD, 0.5);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 0.5;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (TINY_OC) {
    process : 1;
    temperature : 40;
    voltage : 0.5;
  }
  default_operating_conditions : TINY_OC;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("4, 5, 6");
  }
  cell (TINYINV) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        rise_transition (delay_template_3x3) {
          index_1 ("7, 8, 9");
          index_2 ("0.1, 0.2, 0.3");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_rise (delay_template_3x3) {
          index_1 ("2.5, 12.5, 40");
          index_2 ("0.25, 1.5, 6");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("3, 13, 41");
          index_2 ("0.3, 1.6, 7");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
