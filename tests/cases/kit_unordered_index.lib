library (kit_case) {
  time_unit : "1ns";
  cell (sg13g2_buf_1) {
    pin (X) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        cell_rise (delay_case) {
          index_1 ("0.0966, 0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.3");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.174;
    }
  }
}
