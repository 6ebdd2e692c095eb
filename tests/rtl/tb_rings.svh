// tb_rings.svh: the scaffolding of the benches that run the whole emilc_ctrl around a
// behavioural model of the two rings (seq_tb, lock_cases_tb, faults_tb). Included inside the
// bench's module, after `import emilc_pkg::*;`. It gives:
// - the rings' free-running frequency f_free(band, fine, mis) = Base * Ratio^band * (1 + Lsb *
//   lsb_scale * (fine - 64) + Bow * (fine - 64)^2) times the common drift factor drift
//   (temperature) and (1 + mis) (RepMis for the replica). Base 1.95 GHz, Ratio 1.13 and Lsb
//   0.2 % give bands 1.70..5.2 GHz that overlap by about half a fine range, near the drawn
//   ring's tuning. lsb_scale (the fine step's scale) is 1 unless a case changes it; n_ring is
//   the multiplication the bench expects (16 at the start). How the main ring locks, and ckm and
//   ckr (ring/32), are each bench's own.
// - the controller's inputs from a known level (clk, rst_n, ckm, ckr 0, the register port idle),
//   emilc_ctrl (tb_ctrl_dut.svh), clk at 100 MHz and the register port's wr and rd (tb_bus.svh);
// - wait_for(what, max_cycles, cycles): waits up to max_cycles clk cycles for locked (what = 0),
//   cal_fail (1) or lol (2), each sampled 1 ns after a rising clk edge; returns the cycles
//   waited, or -1 at the time-out. cycles_of(n): n rising clk edges. absdiff(a, b) = |a - b|.
  localparam real Base   = 1.95e9;
  localparam real Ratio  = 1.13;
  localparam real Lsb    = 0.002;
  localparam real Bow    = -2.0e-6;
  localparam real RepMis = 0.012;
  localparam real Fref   = 200.0e6;

  logic       clk = 1'b0, rst_n = 1'b0, ckm = 1'b0, ckr = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
`include "tb_ctrl_dut.svh"

  real drift = 1.0;       // common factor on both rings
  real n_ring = 16.0;     // the multiplication the bench expects
  real lsb_scale = 1.0;   // the fine step's scale

  function automatic real f_free(int band, int fine, real mis);
    real d;
    d = fine - 64;
    return Base * (Ratio ** band) * (1.0 + Lsb * lsb_scale * d + Bow * d * d) * drift * (1.0 + mis);
  endfunction

  always #5.0 clk = ~clk;

`include "tb_bus.svh"

  task automatic wait_for(input int what, input int max_cycles, output int cycles);
    cycles = -1;
    for (int i = 0; i < max_cycles; i++) begin
      @(posedge clk); #1;
      if ((what == 0 && locked === 1'b1) || (what == 1 && cal_fail === 1'b1) ||
          (what == 2 && lol === 1'b1)) begin
        cycles = i + 1;
        return;
      end
    end
  endtask

  task automatic cycles_of(input int n);
    repeat (n) @(posedge clk);
  endtask

  function automatic int absdiff(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction
