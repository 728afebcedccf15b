library (ugrafit_TINYx1_tt) {
  /* made-up cell for the reader */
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
      function : "(!(A * B))";
      timing () {
        related_pin : "A";
        when : "(B)";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "6.05, 11.45, 33.05", \
            "9.8, 15.2, 36.8", \
            "24.8, 30.2, 51.8" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "6.05, 11.45, 33.05", \
            "9.8, 15.2, 36.8", \
            "24.8, 30.2, 51.8" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_template_ugrafit) {
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "4.4, 7.1, 17.9", \
            "12.44, 16.76, 34.04", \
            "44.6, 55.4, 98.6" \
          );
        }
        cell_fall (delay_template_ugrafit) {
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "4.4, 7.1, 17.9", \
            "12.44, 16.76, 34.04", \
            "44.6, 55.4, 98.6" \
          );
        }
      }
    }
  }
}
