library (qu_hv_typ_3p30V_25C) {
  time_unit : "1ns";
  cell (qu_hv_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";

  }
}
