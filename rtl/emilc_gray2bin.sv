// emilc_gray2bin: Gray code to binary, combinational: bit i of the binary value is the XOR of
// Gray bits Width-1 down to i.
module emilc_gray2bin #(
  parameter int unsigned Width = 13
) (
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] bin_o
);

  always_comb begin
    bin_o[Width-1] = gray_i[Width-1];
    for (int i = int'(Width) - 2; i >= 0; i--) begin
      bin_o[i] = bin_o[i+1] ^ gray_i[i];
    end
  end

endmodule
