// Generic inverter onto qu_hv_inv_1, mapped ahead of ABC.
module \$_NOT_ (input A, output Y);
  qu_hv_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
