library (one_cell) {
  time_unit : "1ps";
  cell (NAND2xp33_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.4321;
      rise_capacitance : 0.4321;
      fall_capacitance : 0.4100;
    }
    pin (B) {
      direction : input;
      capacitance : 0.3900;
    }
    pin (Y) {
      direction : output;
      function : "(!(A * B))";
    }
  }
}
