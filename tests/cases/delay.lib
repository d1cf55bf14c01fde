/* one-arc Liberty fragment for the delay look-up tests */
library (delay_test) {
  time_unit : "1ns";
  cell (buffer_a) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.20, 0.40", \
            "0.30, 0.60" \
          );
        }
        rise_transition (DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.05, 0.15", \
            "0.05, 0.15" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.10, 0.20", \
            "0.10, 0.20" \
          );
        }
        fall_transition (DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.04, 0.08", \
            "0.04, 0.08" \
          );
        }
      }
    }
  }
}
