library (reader) {
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
      rise_capacitance : 0.52;
      fall_capacitance : 0.47;
      rise_capacitance_range (0.4, 0.52);
      fall_capacitance_range (0.41, 0.47);
    }
    pin (D) {
      direction : input;
      capacitance : 0.61;
      rise_capacitance : 0.5;
      fall_capacitance : 0.61;
      rise_capacitance_range ("0.45, 0.5");
      fall_capacitance_range ("0.48, 0.61");
    }
  }
}
