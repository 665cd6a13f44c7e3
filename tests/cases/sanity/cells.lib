/* Two small cells for the library sanity checks (tests/unit/test_sanity.py plants one fault at a time in
   a copy): every delay and transition table rises with load and input transition, no value repeats
   through a whole table, every grid is its template's, and NAND2P's B arc is written on a template whose
   variable_1 is the load. */
library (sanity_cases) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  lu_table_template (delay_load_first_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 4, 16");
    index_2 ("10, 40, 160");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("10, 40, 160");
  }
  lu_table_template (mpw_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("10, 40, 160");
  }
  cell (NAND2P) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("11, 21, 51", "15, 25, 55", "26, 36, 66");
        }
        rise_transition (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("9, 21, 61", "13, 23, 62", "31, 35, 67");
        }
        cell_fall (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("10, 20, 50", "14, 24, 54", "25, 35, 65");
        }
        fall_transition (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("8, 20, 60", "12, 22, 61", "30, 34, 66");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_load_first_3x3) {
          index_1 ("1, 4, 16");
          index_2 ("10, 40, 160");
          values ("12, 16, 27", "22, 26, 37", "52, 56, 67");
        }
        rise_transition (delay_load_first_3x3) {
          index_1 ("1, 4, 16");
          index_2 ("10, 40, 160");
          values ("10, 14, 32", "22, 24, 36", "62, 63, 68");
        }
        cell_fall (delay_load_first_3x3) {
          index_1 ("1, 4, 16");
          index_2 ("10, 40, 160");
          values ("13, 17, 28", "23, 27, 38", "53, 57, 68");
        }
        fall_transition (delay_load_first_3x3) {
          index_1 ("1, 4, 16");
          index_2 ("10, 40, 160");
          values ("11, 15, 33", "23, 25, 37", "63, 64, 69");
        }
      }
    }
  }
  cell (DFFP) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("10, 40, 160");
          values ("30, 45, 160");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ("12, 8, -2", "18, 14, 4", "35, 31, 21");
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
        cell_rise (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("40, 48, 70", "44, 52, 74", "58, 66, 88");
        }
        rise_transition (delay_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("14, 26, 70", "14.5, 26.5, 70.5", "15, 27, 71");
        }
      }
    }
  }
}
