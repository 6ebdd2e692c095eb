// freq_cnt_tb: unit bench of emilc_freq_cnt (ring-domain Gray counter, synchroniser, window).
// A ring/32 clock of known period P runs against clk (10 ns); a window of W clk cycles must count
// W * 10 ns / P edges within +-1, for every window length and for periods from the fastest
// ring a block may see (4.4 GHz / 32, 7.27 ns) to the slowest target (N = 12, 13.33 ns) and
// beyond; back-to-back windows must lose no edge (their sum over many windows stays within +-1
// of the edges the bench counted). Every wait for done is bounded by a count of clk cycles.
// Self-checking: prints each failure, exits non-zero on any.
`timescale 1ns / 1fs
module freq_cnt_tb;
  import emilc_pkg::*;

`define TB_NAME "freq_cnt"
`include "tb_check.svh"

  logic clk = 1'b0, rst_n = 1'b0, ring_ck = 1'b0;
  logic start = 1'b0;
  logic [1:0] len = 2'd0;
  logic done;
  logic [CntW-1:0] count;
  real half_ns = 5.0;   // half period of the ring clock
  longint edges = 0;    // rising ring_ck edges counted by the bench

  // the settings at their reset values (a variable: Icarus selects no member of a parameter)
  cfg_t cfg_rst = CfgReset;

  emilc_freq_cnt #(.Width(CntW)) dut (
    .clk_i(clk), .rst_ni(rst_n), .ring_ck_i(ring_ck), .ring_rst_ni(rst_n),
    .start_i(start), .len_i(len), .settle_i(cfg_rst.settle), .done_o(done), .count_o(count)
  );

  always #5.0 clk = ~clk;
  always begin
    #(half_ns) ring_ck = ~ring_ck;
    if (ring_ck) edges++;
  end

  // Waits for done, at most one window of 2048 cycles and its settling (2100 clk cycles): a
  // done that never comes is a failure, and the bench ends.
  task automatic wait_done();
    for (int i = 0; i < 2100; i++) begin
      @(posedge clk); #1;
      if (done === 1'b1) return;
    end
    fail($sformatf("no done within 2100 clk cycles (at %0.2f us)", $realtime / 1000.0));
    $fatal(1, "freq_cnt_tb failed");
  endtask

  // Open a window of length code l and return the first count.
  task automatic measure(input logic [1:0] l, output int c);
    @(negedge clk); start = 1'b1; len = l;
    @(negedge clk); start = 1'b0;
    wait_done();
    c = count;
  endtask

  task automatic check_period(input real period_ns, input real phase_ns);
    int c;
    real expect_c;
    for (int l = 0; l < 4; l++) begin
      half_ns = period_ns / 2.0;
      #(phase_ns);
      measure(2'(l), c);
      expect_c = (256.0 * (2 ** l)) * 10.0 / period_ns;
      expect_true((c - expect_c) <= 1.0 && (expect_c - c) <= 1.0,
                  $sformatf("period %0.4f ns W %0d: count %0d, expected %0.2f +-1", period_ns,
                            256 << l, c, expect_c));
    end
  endtask

  real periods[6] = '{10.0, 13.3333333, 7.2727273, 11.0345, 8.7, 20.0};

  initial begin
    int c, sum;
    longint e0, e1;
    #23 rst_n = 1'b1;
    #100;
    foreach (periods[i]) check_period(periods[i], 0.37 * i);
    // Target counts N * W / 16 for N = 12..16 (ring/32 period 160 / N ns).
    for (int n = 12; n <= 16; n++) check_period(160.0 / n, 1.3);

    // Back-to-back windows lose no edge: 40 windows of 256 cycles at 9.1 ns.
    half_ns = 4.55;
    #50;
    @(negedge clk); start = 1'b1; len = Win256;
    @(negedge clk); start = 1'b0;
    // The window opens Settle cycles after start; count edges from its first done on.
    wait_done();
    e0 = edges;
    sum = 0;
    for (int k = 0; k < 40; k++) begin
      wait_done();
      sum += count;
    end
    e1 = edges;
    expect_true(sum - (e1 - e0) <= 1 && (e1 - e0) - sum <= 1,
                $sformatf("40 back-to-back windows counted %0d, the bench saw %0d edges", sum,
                          e1 - e0));

    // A stopped ring counts 0.
    half_ns = 1.0e6;
    #2000;
    measure(Win256, c);
    expect_true(c == 0, $sformatf("stopped ring counted %0d, expected 0", c));

    tb_done();
  end
endmodule
