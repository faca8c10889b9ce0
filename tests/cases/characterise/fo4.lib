library (qu_hv_fo4) {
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
  /* cell_rise is 0.1 + 0.5 (slew - 0.1) + 2.5 (load - 0.01), without a cross term */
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
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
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
}
