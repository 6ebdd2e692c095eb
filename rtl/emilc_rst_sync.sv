// emilc_rst_sync: reset synchroniser. Asserts its output asynchronously with rst_ni (so every
// flop of the domain is reset even while its clock is stopped or unknown) and releases it
// synchronously, two clk_i edges after rst_ni rises, so that no flop of the domain sees the
// release of its asynchronous reset close to its clock edge.
module emilc_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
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

  assign rst_no = sync_q2;

endmodule
