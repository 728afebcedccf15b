library (ugrafit_TINYx1_tt) {
  /* made-up cell for the bench tests, not a kit cell; direct side on the indices of the compact side */
  time_unit : "1ps";
  cell (TINYx1) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "4.4, 7.1, 12, 17.9", \
            "12.44, 16.76, 24, 34.04", \
            "28.52, 36.08, 61, 66.32", \
            "44.6, 55.4, 72, 98.6" \
          );
        }
        rise_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "3.1, 6.2, 12.725, 21.5", \
            "9.3, 12.8, 20.1556, 30.4", \
            "22.5, 26.45, 35.4667, 48.65", \
            "35.7, 40.1, 50.7778, 66.9" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "6.4, 9.1, 14, 19.9", \
            "14.44, 18.76, 26, 36.04", \
            "30.52, 38.08, 50, 68.32", \
            "46.6, 57.4, 74, 100.6" \
          );
        }
        fall_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "4.6, 7.7, 14.225, 23", \
            "10.8, 14.3, 21.6556, 31.9", \
            "24, 27.95, 36.9667, 50.15", \
            "37.2, 41.6, 52.2778, 68.4" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B)";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "3.4, 6.1, 11, 16.9", \
            "11.44, 15.76, 23, 33.04", \
            "27.52, 35.08, 60, 65.32", \
            "43.6, 54.4, 71, 97.6" \
          );
        }
        rise_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "3.1, 6.2, 12.725, 21.5", \
            "9.3, 12.8, 20.1556, 30.4", \
            "22.5, 26.45, 35.4667, 48.65", \
            "35.7, 40.1, 50.7778, 66.9" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "5.4, 8.1, 13, 18.9", \
            "13.44, 17.76, 25, 35.04", \
            "29.52, 37.08, 49, 67.32", \
            "45.6, 56.4, 73, 99.6" \
          );
        }
        fall_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "4.6, 7.7, 14.225, 23", \
            "10.8, 14.3, 21.6556, 31.9", \
            "24, 27.95, 36.9667, 50.15", \
            "37.2, 41.6, 52.2778, 68.4" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(B)";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "4.4, 7.1, 12, 17.9", \
            "12.44, 16.76, 24, 34.04", \
            "28.52, 36.08, 61, 66.32", \
            "44.6, 55.4, 72, 98.6" \
          );
        }
        rise_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "3.1, 6.2, 12.725, 21.5", \
            "9.3, 12.8, 20.1556, 30.4", \
            "22.5, 26.45, 35.4667, 48.65", \
            "35.7, 40.1, 50.7778, 66.9" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "6.4, 9.1, 14, 19.9", \
            "14.44, 18.76, 26, 36.04", \
            "30.52, 38.08, 50, 68.32", \
            "46.6, 57.4, 74, 100.6" \
          );
        }
        fall_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 3, 5.76");
          values ( \
            "4.6, 7.7, 14.225, 23", \
            "10.8, 14.3, 21.6556, 31.9", \
            "24, 27.95, 36.9667, 50.15", \
            "37.2, 41.6, 52.2778, 68.4" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "7.4, 10.1, 20.9", \
            "15.44, 19.76, 37.04", \
            "31.52, 39.08, 69.32", \
            "47.6, 58.4, 101.6" \
          );
        }
        rise_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "3.1, 6.2, 21.5", \
            "9.3, 12.8, 30.4", \
            "22.5, 26.45, 48.65", \
            "35.7, 40.1, 66.9" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "8.4, 11.1, 21.9", \
            "16.44, 20.76, 38.04", \
            "32.52, 40.08, 70.32", \
            "48.6, 59.4, 102.6" \
          );
        }
        fall_transition (delay_template_ugrafit) {
          index_1 ("5, 20, 50, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "4.6, 7.7, 23.0", \
            "10.8, 14.3, 31.9", \
            "24, 27.95, 50.15", \
            "37.2, 41.6, 68.4" \
          );
        }
      }
    }
  }
}
