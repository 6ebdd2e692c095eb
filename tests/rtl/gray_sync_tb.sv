// gray_sync_tb: unit bench of the clock-domain crossing alone: emilc_gray_cnt in a ring clock
// domain whose period changes every cycle (pseudo-random from a fixed seed, 7.0 to 14.0 ns,
// faster and slower than clk), emilc_sync2 into clk (10 ns) and emilc_gray2bin.
// Checks, over more than 10 wraps of the 13-bit counter:
// - every value the ring domain presents differs from the previous one in exactly one bit;
// - every synchronised sample, in binary, is 0, 1 or 2 counts after the previous sample (never
//   back, never a jump: a ring edge is never lost or invented in the crossing);
// - the sum of the sample differences equals the edges the bench counted, within the two
//   samples of pipeline at the end.
// Self-checking: prints each failure, exits non-zero on any.
`timescale 1ns / 1fs
module gray_sync_tb;
  import emilc_pkg::*;

  logic clk = 1'b0, ck = 1'b0, rst_n = 1'b0;
  logic rst_ring_n;
  logic [CntW-1:0] gray, gray_s, bin_s, bin_prev, gray_prev;
  int unsigned seed = 32'd20261219;
  longint edges = 0;
  longint total = 0;
  int errors = 0;
  int samples = 0;

  emilc_rst_sync u_rst_sync (.clk_i(ck), .rst_ni(rst_n), .rst_no(rst_ring_n));
  emilc_gray_cnt #(.Width(CntW)) u_cnt (.clk_i(ck), .rst_ni(rst_ring_n), .gray_o(gray));
  emilc_sync2 #(.Width(CntW)) u_sync (.clk_i(clk), .rst_ni(rst_n), .d_i(gray), .q_o(gray_s));
  emilc_gray2bin #(.Width(CntW)) u_g2b (.gray_i(gray_s), .bin_o(bin_s));

  always #5.0 clk = ~clk;

  // Ring clock: each half period 3.5..7.0 ns, drawn from a fixed seed.
  always begin
    real h;
    h = 3.5 + 3.5 * ($urandom(seed) % 1000) / 1000.0;
    seed = seed + 32'd1;
    #(h) ck = ~ck;
    if (ck && rst_ring_n) edges++;
  end

  // One-bit steps at the source.
  // (a power-of-two test of the XOR: Icarus 13 returns wrong $countones of an expression)
  logic [CntW-1:0] step;
  always @(gray) begin
    step = gray ^ gray_prev;
    if (rst_ring_n && (step == '0 || (step & (step - 1'b1)) != '0)) begin
      errors++;
      if (errors < 10) $display("FAIL gray_sync: source step %h -> %h is not one bit", gray_prev, gray);
    end
    gray_prev = gray;
  end

  initial begin
    logic [CntW-1:0] d;
    gray_prev = '0;
    #17 rst_n = 1'b1;
    @(posedge clk); #1;
    bin_prev = bin_s;
    // 10.5 wraps of 8192 counts at about 10.5 ns a count: 100000 clk cycles.
    repeat (100000) begin
      @(posedge clk); #1;
      d = bin_s - bin_prev;
      samples++;
      if (d > 2) begin
        errors++;
        if (errors < 10) $display("FAIL gray_sync: sample step %0d (%0d -> %0d)", d, bin_prev, bin_s);
      end
      total += d;
      bin_prev = bin_s;
    end
    if (total > edges || edges - total > 3) begin
      errors++;
      $display("FAIL gray_sync: %0d counts through the synchroniser, %0d ring edges", total, edges);
    end
    if (total < 10 * (1 << CntW)) begin
      errors++;
      $display("FAIL gray_sync: only %0d counts, fewer than 10 wraps", total);
    end
    $display("gray_sync_tb: %0d samples, %0d counts, %0d ring edges, %0d wraps, %0d failures",
             samples, total, edges, total >> CntW, errors);
    if (errors != 0) $fatal(1, "gray_sync_tb failed");
    $finish;
  end
endmodule
