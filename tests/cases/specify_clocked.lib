library (specify_clocked) {
  cell (duq_case_ring) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_case) {
          index_1 ("0.01, 0.16");
          values ("0.05, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_case) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.100, 0.101, 0.102, 0.103, 0.104", \
                  "0.110, 0.111, 0.112, 0.113, 0.114", \
                  "0.120, 0.121, 0.122, 0.123, 0.124", \
                  "0.130, 0.131, 0.132, 0.133, 0.134", \
                  "0.140, 0.141, 0.142, 0.143, 0.144");
        }
        cell_fall (delay_case) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.200, 0.201, 0.202, 0.203, 0.204", \
                  "0.210, 0.211, 0.212, 0.213, 0.214", \
                  "0.220, 0.221, 0.222, 0.223, 0.224", \
                  "0.230, 0.231, 0.232, 0.233, 0.234", \
                  "0.240, 0.241, 0.242, 0.243, 0.244");
        }
      }
    }
    pin (R) {
      direction : output;
      function : "IRN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_case) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.300, 0.301, 0.302, 0.303, 0.304", \
                  "0.310, 0.311, 0.312, 0.313, 0.314", \
                  "0.320, 0.321, 0.322, 0.323, 0.324", \
                  "0.330, 0.331, 0.332, 0.333, 0.334", \
                  "0.340, 0.341, 0.342, 0.343, 0.344");
        }
        cell_fall (delay_case) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
          values ("0.400, 0.401, 0.402, 0.403, 0.404", \
                  "0.410, 0.411, 0.412, 0.413, 0.414", \
                  "0.420, 0.421, 0.422, 0.423, 0.424", \
                  "0.430, 0.431, 0.432, 0.433, 0.434", \
                  "0.440, 0.441, 0.442, 0.443, 0.444");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "R";
    }
    ff (IR, IRN) {
      clocked_on : "!CLK";
      next_state : "!Q";
    }
  }
}
