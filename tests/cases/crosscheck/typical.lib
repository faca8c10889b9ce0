library (qu_hv_typ_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.001, 0.012, 0.07");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }
  /* flat tables, so that the FO4 point is a 0.26 ns slew into 16 fF */
  cell (qu_hv_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.19, 0.19, 0.19", "0.19, 0.19, 0.19", "0.19, 0.19, 0.19");
        }
        cell_fall (delay_3x3) {
          values ("0.13, 0.13, 0.13", "0.13, 0.13, 0.13", "0.13, 0.13, 0.13");
        }
        rise_transition (delay_3x3) {
          values ("0.25, 0.25, 0.25", "0.25, 0.25, 0.25", "0.25, 0.25, 0.25");
        }
        fall_transition (delay_3x3) {
          values ("0.27, 0.27, 0.27", "0.27, 0.27, 0.27", "0.27, 0.27, 0.27");
        }
      }
    }
  }
  cell (qu_hv_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0045;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.22, 0.22, 0.22", "0.22, 0.22, 0.22", "0.22, 0.22, 0.22");
        }
        cell_fall (delay_3x3) {
          values ("0.125, 0.125, 0.125", "0.125, 0.125, 0.125", "0.125, 0.125, 0.125");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.228, 0.228, 0.228", "0.228, 0.228, 0.228", "0.228, 0.228, 0.228");
        }
        cell_fall (delay_3x3) {
          values ("0.129, 0.129, 0.129", "0.129, 0.129, 0.129", "0.129, 0.129, 0.129");
        }
      }
    }
  }
  cell (qu_hv_rstsync_1) {
    ff (IQ1, IQ1N) {
      clocked_on : "CLK";
      next_state : "1";
      clear : "!RESET_N";
    }
    ff (IQ2, IQ2N) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (RESET_N) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.21, 0.22, 0.23", "0.31, 0.32, 0.33", "0.41, 0.42, 0.43");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.12, 0.13", "0.14, 0.15, 0.16", "0.17, 0.18, 0.19");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.03");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ2";
      timing () {
        related_pin : "RESET_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.6, 0.6, 0.6", "0.6, 0.6, 0.6", "0.6, 0.6, 0.6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.5, 0.6, 0.7", "0.8, 0.9, 1.0", "1.1, 1.2, 1.3");
        }
      }
      /* the clear group comes first, so a lookup of rise_power must pass over it */
      internal_power () {
        related_pin : "RESET_N";
        fall_power (delay_3x3) {
          values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (delay_3x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
        }
      }
    }
  }
  cell (qu_hv_dfrbp_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_N";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.12, 0.13", "0.14, 0.17, 0.16", "0.17, 0.18, 0.19");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (RESET_N) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.5, 0.6, 0.7", "0.8, 0.9, 1.0", "1.1, 1.2, 1.3");
        }
        cell_fall (delay_3x3) {
          values ("0.4, 0.5, 0.6", "0.7, 0.8, 0.9", "1.0, 1.1, 1.2");
        }
      }
    }
  }
}
