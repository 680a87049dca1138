library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0, 0.2");
    index_2 ("0.0, 0.04");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0, 0.2");
    index_2 ("0.0, 0.2");
  }
  cell (sg13g2_mux2_1) {
    pin (A0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A0";
      timing () {
        related_pin : "A0";
        cell_rise (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.1", "0.02, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.5", "0.2, 0.6");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.2", "0.02, 0.2");
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.1, 0.0", "0.3, 0.2");
        }
        fall_constraint (constraint_2x2) {
          values ("0.2, 0.0", "0.4, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.2, 0.6", "0.2, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.7", "0.3, 0.7");
        }
      }
    }
  }
  cell (uptide_dfe_1) {
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.1, 0.1", "0.3, 0.3");
        }
        fall_constraint (constraint_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.4, 0.8", "0.4, 0.8");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.9", "0.5, 0.9");
        }
      }
    }
  }
}
