/* A case written for the tests: a per-cell file beside a library that holds the same cell (tests/unit/test_unmet.py). */
library (unmet_case_inv) {
  cell (INVx1_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (scalar) {
          values ("8");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
