// emilc_gray_cnt: free-running counter in a ring clock's own domain, with a Gray-coded output.
// It counts every rising edge of clk_i (a ring/32 clock). The output comes straight from a flop
// (no logic between it and the synchroniser that samples it in another domain), and successive
// values differ in one bit, so an asynchronous sample is never a mix of two counts.
module emilc_gray_cnt #(
  parameter int unsigned Width = 13
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] bin_q, bin_d;
  logic [Width-1:0] gray_q, gray_d;

  // Next count, and its Gray code computed before the flop.
  always_comb begin
    bin_d  = bin_q + 1'b1;
    gray_d = bin_d ^ (bin_d >> 1);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_d;
      gray_q <= gray_d;
    end
  end

  assign gray_o = gray_q;

endmodule
