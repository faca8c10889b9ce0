// Two named cells and one inferred register.
module top (input wire clk, input wire rst_n, input wire d, output reg q);
  wire rst_sync_n, early;
  qu_hv_rstsync_1 u_sync (.CLK(clk), .RESET_N(rst_n), .Q(rst_sync_n));
  qu_hv_canary_h1_g05 u_canary (.D(d), .CLK(clk), .RESET_N(rst_sync_n), .Q(early));
  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) q <= 1'b0;
    else q <= ~early;
endmodule
