library (qu_hv_fo4_gates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 0.6;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  /* flat delays, so that every ratio is one value over another */
  cell (qu_hv_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.6", "0.4, 0.8");
        }
        fall_transition (delay_2x2) {
          values ("0.1, 0.3", "0.1, 0.3");
        }
      }
    }
  }
  cell (qu_hv_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.012;
    }
    pin (B) {
      direction : input;
      capacitance : 0.011;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.22, 0.22", "0.22, 0.22");
        }
        cell_fall (delay_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.24, 0.24", "0.24, 0.24");
        }
        cell_fall (delay_2x2) {
          values ("0.105, 0.105", "0.105, 0.105");
        }
      }
    }
  }
  cell (qu_hv_nor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.012;
    }
    pin (B) {
      direction : input;
      capacitance : 0.012;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.18, 0.18", "0.18, 0.18");
        }
        cell_fall (delay_2x2) {
          values ("0.095, 0.095", "0.095, 0.095");
        }
      }
    }
  }
}
