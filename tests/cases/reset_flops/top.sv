// A two-module design for tests/test_reset_flops.py: emilc_ctrl with two flops of its own (one a
// packed array, one assigned in a second always_ff) and two instances of emilc_leaf.
module emilc_ctrl (
  input  logic clk,
  input  logic rst_n,
  output logic [1:0] q
);
  logic [1:0][3:0] hist_q, hist_d;
  logic            b_q;
  always_comb hist_d = {hist_q[0], 4'(b_q)};
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist_q <= '0;
    end else begin
      hist_q <= hist_d;
    end
  end
  always_ff @(posedge clk or negedge rst_n) if (!rst_n) b_q <= 1'b0; else b_q <= ~b_q;
  emilc_leaf #(.Width(1)) u_a (.clk_i(clk), .rst_ni(rst_n), .q_o(q[0]));
  emilc_leaf u_b (
    .clk_i  (clk),
    .rst_ni (rst_n),
    .q_o    (q[1])
  );
endmodule
