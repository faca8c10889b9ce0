module top (clk, rst_n, d, q);
 input clk;
 input rst_n;
 input d;
 output q;
 wire _0_;
 wire early;
 wire rst_sync_n;

 qu_hv_inv_1 _1_ (.A(early),
    .Y(_0_));
 qu_hv_dfrbp_1 \q$_DFF_PN0_  (.D(_0_),
    .CLK(clk), .RESET_N(rst_sync_n), .Q(q));
 qu_hv_canary_h1_g05 u_canary_1 (.D(d),
    .CLK(clk), .RESET_N(rst_sync_n), .Q(early));
 qu_hv_rstsync_1 u_sync (.CLK(clk),
    .RESET_N(rst_n), .Q(rst_sync_n));
endmodule
