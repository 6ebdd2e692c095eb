// emilc_sync2: two-flop synchroniser into the clk_i domain. Each bit of d_i may change at any
// time relative to clk_i; the first flop may go metastable and gets one clk period to settle
// before the second flop takes it. Used on a Gray-coded bus only, where at most one bit changes
// at a time, so the synchronised word is always either the old or the new value.
module emilc_sync2 #(
  parameter int unsigned Width = 1,
  parameter logic [Width-1:0] ResetVal = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] sync_q1, sync_q2;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_q1 <= ResetVal;
      sync_q2 <= ResetVal;
    end else begin
      sync_q1 <= d_i;
      sync_q2 <= sync_q1;
    end
  end

  assign q_o = sync_q2;

endmodule
