/* two-flop Liberty fragment for the register-window tests */
library (window_test) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 1.1");
    index_2 ("0.1, 1.1");
  }
  cell (flop_a) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.1, 1.1");
          values ( \
            "-0.1, -0.2", \
            "-0.3, -0.4" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.1, 1.1");
          values ( \
            "0.05, 0.0", \
            "-0.05, -0.1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.1, 1.1");
          values ( \
            "0.2, 0.1", \
            "0.6, 0.5" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.1, 1.1");
          values ( \
            "0.3, 0.2", \
            "0.4, 0.3" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
    }
  }
  cell (flop_b) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.1, 1.1");
          values ("1.0, 1.0", "1.0, 1.0");
        }
      }
    }
  }
}
