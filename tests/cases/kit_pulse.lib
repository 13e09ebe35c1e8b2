library (kit_case) {
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_case) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.11, 0.85, 4.1");
        }
        fall_constraint (mpw_case) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.13, 0.85, 4.1");
        }
      }
    }
  }
}
