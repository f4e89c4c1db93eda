/* Liberty of two capture cells with known constraint tables, for tests/test_interface.py */
library (capture_cases) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "-0.010, -0.020, -0.060", \
            "-0.030, -0.040, -0.080" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "0.040, 0.050, 0.090", \
            "0.020, 0.030, 0.070" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "0.100, 0.090, 0.050", \
            "0.200, 0.190, 0.150" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "0.060, 0.050, 0.010", \
            "0.160, 0.150, 0.110" \
          );
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "0.120, 0.110, 0.070", \
            "0.220, 0.210, 0.170" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "0.130, 0.100, 0.060", \
            "0.230, 0.200, 0.160" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "-0.050, -0.040, 0.000", \
            "-0.070, -0.060, -0.020" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.22");
          index_2 ("0.02, 0.12, 0.52");
          values ( \
            "-0.060, -0.050, -0.010", \
            "-0.080, -0.070, -0.030" \
          );
        }
      }
    }
  }
}
