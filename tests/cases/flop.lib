/* A made-up Liberty fragment for the tests of linkchan/timing.py */
library (cases) {
  cell (case_ff) {
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "-0.02, 0.02", \
            "-0.06, -0.02" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.01, 0.03", \
            "0.05, 0.07" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.20, 0.10", \
            "0.40, 0.30" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.15, 0.05", \
            "0.35, 0.25" \
          );
        }
      }
    }
  }
}
