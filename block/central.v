// Always-on block that places every central cell and every gate of the library.
module qu_hv_central (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       req,
    output wire [7:0] phase,
    output wire [2:0] canary,
    output wire       parity,
    output wire       req_sync
);

  wire       rst_sync_n;
  wire [2:0] canary_q;
  wire       tie_high, tie_low;
  wire [3:0] gate_y;
  reg  [7:0] ring;
  reg  [2:0] held;
  reg        gate_parity;

  // RESET RELEASE
  qu_hv_rstsync_1 u_rstsync (.CLK(clk), .RESET_N(rst_n), .Q(rst_sync_n));

  // ASYNCHRONOUS REQUEST
  qu_hv_sync2_1 u_sync2 (.D(req), .CLK(clk), .RESET_N(rst_sync_n), .Q(req_sync));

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

  // GATES ON THE COUNTER, TIED INPUTS
  qu_hv_tiehi   u_tiehi (.Y(tie_high));
  qu_hv_tielo   u_tielo (.Y(tie_low));
  qu_hv_nand2_1 u_nand2 (.A(ring[2]), .B(tie_high), .Y(gate_y[0]));
  qu_hv_nor2_1  u_nor2  (.A(ring[3]), .B(tie_low), .Y(gate_y[1]));
  qu_hv_inv_4   u_inv4  (.A(ring[5]), .Y(gate_y[2]));
  qu_hv_buf_2   u_buf2  (.A(ring[6]), .Y(gate_y[3]));

  // GATE READ-BACK
  always @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) gate_parity <= 1'b0;
    else gate_parity <= ^gate_y;

  assign phase  = ring;
  assign canary = held;
  assign parity = gate_parity;

endmodule
