// A leaf whose flop-named variable (held_q) no always_ff assigns: reset_flops.py must refuse it.
module emilc_leaf (
  input  logic clk_i,
  input  logic rst_ni,
  output logic q_o
);
  logic sync_q1, held_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q1 <= 1'b0;
    else sync_q1 <= 1'b1;
  end
  always_latch if (clk_i) held_q = sync_q1;
  assign q_o = held_q;
endmodule
