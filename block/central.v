// Always-on block that places every central cell of the library.
module qu_hv_central (
    input  wire       clk,
    input  wire       rst_n,
    output wire [7:0] phase,
    output wire [2:0] canary
);

  wire       rst_sync_n;
  wire [2:0] canary_q;
  reg  [7:0] ring;
  reg  [2:0] held;

  // RESET RELEASE
  qu_hv_rstsync_1 u_rstsync (.CLK(clk), .RESET_N(rst_n), .Q(rst_sync_n));

  // JOHNSON COUNTER
  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) ring <= 8'b0;
    else ring <= {ring[6:0], ~ring[7]};

  // CANARIES, LOADED FROM THE COUNTER
  qu_hv_canary_h1_g01 u_canary_g01 (.D(ring[1]), .CLK(clk), .RESET_N(rst_sync_n), .Q(canary_q[0]));
  qu_hv_canary_h1_g05 u_canary_g05 (.D(ring[4]), .CLK(clk), .RESET_N(rst_sync_n), .Q(canary_q[1]));
  qu_hv_canary_h1_g10 u_canary_g10 (.D(ring[7]), .CLK(clk), .RESET_N(rst_sync_n), .Q(canary_q[2]));

  // CANARY READ-BACK
  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) held <= 3'b0;
    else held <= canary_q;

  assign phase  = ring;
  assign canary = held;

endmodule
