/* constraint and pulse tables of one flop, as rasinel char writes them */
library (starts_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.35");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.35");
  }
  lu_table_template (other_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 2.5");
    index_2 ("0.02, 0.35");
  }
  cell (rasinel_test_flop) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.165, 0.585333" \
          );
        }
        fall_constraint (pulse_template) {
          values ("0.051, 0.585333");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.04, -0.154", \
            "0.204, 0.048" \
          );
        }
        fall_constraint (constraint_template) {
          values ("0.014, -0.101", "0.154, 0.041");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (other_template) {
          values ("0.16, 0.279", "0.191, 0.248");
        }
        fall_constraint (constraint_template) {
          values ("0.19, 0.298", "0.442, 0.498");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ("-0.07, -0.201", "0.067, -0.066");
        }
      }
    }
  }
}
