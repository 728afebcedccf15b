library (ugrafit_TINYx1_tt) {
  /* made-up cell for the bench tests, not a kit cell */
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
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76");
          values ( \
            "4.4, 7.1, 17.9", \
            "12.44, 16.76, 34.04", \
            "44.6, 55.4, 98.6" \
          );
        }
        rise_transition (delay_template_ugrafit) {
