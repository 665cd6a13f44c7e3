/* A case written for the tests: cells holding some table kinds each (tests/unit/test_unmet.py). */
library (unmet_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    leakage_power () {
      value : 1.5;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("40");
        }
        rise_transition (scalar) {
          values ("12");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("1.2");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("9");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
  cell (TIEHIx1_ASAP7_75t_R) {
    pin (H) {
      direction : output;
      function : "1";
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.6;
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
  }
}
