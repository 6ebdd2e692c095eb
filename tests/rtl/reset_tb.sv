// reset_tb: Icarus reset test of emilc_ctrl.
// Every flop starts unknown (time 0, as at power-up). Then:
// A. 100 ns: every input X and still (no edge), so nothing but the reset can make a flop known.
// B. 200 ns: rst_n low, every other input still X; the outputs are checked every 2 ns from 5 ns
//    after rst_n falls (an output flop that the reset does not reach stays X here, even where
//    X-optimistic if/case evaluation would make it known after a few clock edges).
// C. 400 ns: garbage on every input: each toggles at pseudo-random times (fixed seed) to random
//    values, X and Z among them, rst_n included; the clocks also go through X.
// D. 400 ns: rst_n low again while every other input stays garbage; checked every 2 ns.
// E. rst_n rises; clk (100 MHz), ckm and ckr (two unequal ring/32 rates) run, and the register
//    port takes random known values (writes included) for 3000 clk cycles; the outputs are
//    checked every clk cycle.
// In B and D (rst_n low) every output must also hold its reset value: reg_rdata 0, cm and cr
// 4 (the band search's start), fm and fr 64 (mid-scale), inj_en, locked, lol, cal_fail and ready
// 0; a known bit at the other value counts as a wrong reset value.
// Internal state: at every check (B, D and E) every flop of the design, by hierarchical name
// (reset_flops.svh, written by tests/rtl/reset_flops.py from the RTL: each variable that an
// always_ff block assigns), must hold no unknown bit. Through B no clock has an edge, so only
// the reset can make a flop known: a flop left out of the reset stays X there even when no
// output shows it (a state register whose X takes a case's default branch in Icarus).
// Every wait is on the bench's own phase variable or a fixed time; nothing waits on the DUT.
// It prints exactly one figure line, `reset_unknown_outputs = N`, N being the number of output
// bits (of the 33) that were X or Z at any check, one comment line `* reset_wrong_values =
// M`, M the number of output bits that were known but off their reset value at any check in
// reset, and one comment line `* reset_unknown_flops = K`, K the number of flops (variables)
// that held an unknown bit at any check, each named on a line `* unknown flop: NAME` before it;
// it ends with $finish (exit status 0) when it ran.
// Run on the RTL of commit 3f4bd4c (2026-12-20): 0 unknown, 0 wrong (its reset values were
// right); on a copy of the repaired RTL with inj_q reset to 1: reset_wrong_values = 1; on the
// repaired RTL: 0 and 0 (make reset-test, 2026-12-20). The check of internal flops was added
// because removing the reset of state_q, wait_q or tries_q left the outputs' check at 0 and 0
// (tests/faults/logic_*_no_reset.patch; see docs/failures/logic-reset-test-internal-state.md).
`timescale 1ns / 1ps
module reset_tb;

  // the inputs with no initial value: unknown from time 0
  logic       clk, rst_n, ckm, ckr, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
`include "tb_ctrl_dut.svh"
`include "reset_flops.svh"

  localparam int NOut = 33;
  logic [NOut-1:0] outs, bad, wrong;
  // the reset values, in the order of outs
  localparam logic [NOut-1:0] ResetOuts = {8'h00, 3'd4, 7'd64, 3'd4, 7'd64, 5'b00000};
  int unsigned seed = 32'd19122026;
  // Phases: 0 A and B (X), 1 C (garbage), 2 D (reset with garbage), 3 E (running).
  int phase = 0;
  int checks = 0;

  assign outs = {reg_rdata, cm, fm, cr, fr, inj_en, locked, lol, cal_fail, ready};

  // A random 4-state bit: 0, 1, x or z.
  function automatic logic rbit4();
    int unsigned r;
    r = $urandom(seed) % 4;
    seed = seed * 32'd1103515245 + 32'd12345;
    case (r)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic int unsigned rnd();
    rnd = $urandom(seed);
    seed = seed * 32'd1103515245 + 32'd12345;
  endfunction

  task automatic check_outputs();
    checks++;
    check_flops();
    for (int i = 0; i < NOut; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad[i] = 1'b1;
    end
  endtask

  // In reset: unknowns as above, and known bits off their reset values.
  task automatic check_in_reset();
    check_outputs();
    for (int i = 0; i < NOut; i++) begin
      if ((outs[i] === 1'b0 || outs[i] === 1'b1) && outs[i] !== ResetOuts[i]) wrong[i] = 1'b1;
    end
  endtask

  // Phase 0: all X. Phases 1 and 2: garbage (rst_n held 0 in phase 2).
  initial begin
    {clk, rst_n, ckm, ckr, reg_we} = 'x;
    reg_addr = 'x;
    reg_wdata = 'x;
    bad = '0;
    wrong = '0;
    wait (phase == 1);
    while (phase < 3) begin
      #(0.1 + (rnd() % 3000) / 1000.0);
      if (phase >= 3) break;  // E has begun during the wait: no garbage on its clean inputs
      case (rnd() % 7)
        0: clk = rbit4();
        1: ckm = rbit4();
        2: ckr = rbit4();
        3: reg_we = rbit4();
        4: for (int i = 0; i < 4; i++) reg_addr[i] = rbit4();
        5: for (int i = 0; i < 8; i++) reg_wdata[i] = rbit4();
        default: if (phase == 1) rst_n = rbit4();
      endcase
      if (phase == 2) rst_n = 1'b0;
    end
  end

  initial begin
    // A, B: reset with every input X.
    #100 rst_n = 1'b0;
    #5;
    repeat (98) begin
      check_in_reset();
      #2;
    end
    // C: garbage.
    phase = 1;
    #400;
    // D: reset with garbage.
    phase = 2;
    rst_n = 1'b0;
    #5;
    repeat (198) begin
      check_in_reset();
      #2;
    end
    // E: release, with clean clocks and known register traffic from here on.
    phase = 3;
    #0.5;
    clk = 1'b0; ckm = 1'b0; ckr = 1'b0; reg_we = 1'b0; reg_addr = '0; reg_wdata = '0;
    check_outputs();
    #4.5 rst_n = 1'b1;
    repeat (3000) begin
      @(negedge clk);
      check_outputs();
      reg_addr  = 4'(rnd());
      reg_wdata = 8'(rnd());
      reg_we    = (rnd() % 16) == 0;
    end
    begin
      int n;
      n = 0;
      for (int i = 0; i < NOut; i++) if (bad[i]) n++;
      $display("reset_unknown_outputs = %0d", n);
      n = 0;
      for (int i = 0; i < NOut; i++) if (wrong[i]) n++;
      $display("* reset_wrong_values = %0d", n);
      n = 0;
      for (int i = 0; i < NFlops; i++) begin
        if (unk_flop[i]) begin
          n++;
          $display("* unknown flop: %s", flop_name(i));
        end
      end
      $display("* reset_unknown_flops = %0d", n);
    end
    $finish;
  end

  // Running clocks in phase 3: clk 100 MHz, ckm at 3.2 GHz / 32, ckr at 2.9 GHz / 32.
  always begin
    wait (phase == 3);
    #5 clk = ~clk;
  end
  always begin
    wait (phase == 3);
    #5.0 ckm = ~ckm;
  end
  always begin
    wait (phase == 3);
    #5.517 ckr = ~ckr;
  end

endmodule
