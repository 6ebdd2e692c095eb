// The leaf of tests/cases/reset_flops/top.sv: a synchroniser-style pair (sync_q1, sync_q2).
module emilc_leaf #(
  parameter int unsigned Width = 1
) (
  input  logic clk_i,
  input  logic rst_ni,
  output logic q_o
);
  logic sync_q1, sync_q2;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_q1 <= 1'b0;
      sync_q2 <= 1'b0;
    end else begin
      sync_q1 <= 1'b1;
      sync_q2 <= sync_q1;
    end
  end
  assign q_o = sync_q2;
endmodule
