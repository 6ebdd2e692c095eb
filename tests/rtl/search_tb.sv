// search_tb: unit bench of emilc_search, driven as emilc_seq drives it. Ring model (this bench
// only): f(band, fine) = Base * Ratio^band * (1 + Lsb (fine - 64) + Bow (fine - 64)^2), the
// replica times (1 + 1.2 %); a window's count is floor(f W 10 ns / 32 + u), u a fixed
// pseudo-random fraction in 0..1 (the sample phase), all times a factor from 0.96 to 1.04 (15
// steps) that moves the target N x 200 MHz against the bands. For N = 12 and 16 at each: the band chosen is the one whose mid-scale frequency is
// nearest the target, unless two are within one 256-cycle count (0.4 %) of each other; after the
// correction each ring's fine code is its nearest code or the one under it; vbad_o stays 0. Then
// a target above every band and one under every band: vbad_o is 1. Then the fine step estimates'
// floor (d32 >= N): at N = 12 and 16, a replica or a main whose fine code moves nothing (LSB 0)
// or 0.05 % or 0.06 % (d32 0.68 N, over half the floor) sets d32_bad_o and vbad_o; an LSB of 0.15 % (the
// smallest a ring has) and one of 0.3 % (the largest) do not set d32_bad_o.
// Every wait is a fixed count of clk cycles. Self-checking: prints each failure, exits non-zero
// on any. emilc_search is new (the searches were inside emilc_seq in commit 3f4bd4c), so this
// bench has no run on that RTL. It passes on the repaired RTL (make rtl-test, 2026-12-20).
`timescale 1ns / 1ps
module search_tb;
  import emilc_pkg::*;

`define TB_NAME "search"
`include "tb_check.svh"

  localparam int  DiffW  = CntW + 1;
  localparam real Base   = 1.95e9;
  localparam real Ratio  = 1.13;
  localparam real Lsb    = 0.002;
  localparam real Bow    = -2.0e-6;
  localparam real RepMis = 0.012;

  logic clk = 1'b0, rst_n = 1'b0;
  logic band_init = 1'b0, band_win = 1'b0, fine_win = 1'b0, ver_win = 1'b0, ver_fix = 1'b0;
  logic [CntW-1:0] m_count = '0, r_count = '0, tgt_m = '0, tgt_r = '0;
  logic signed [DiffW-1:0] err_m = '0, err_r = '0;
  logic [2:0] cm = 3'd4;
  logic [6:0] fm = 7'd64, fr = 7'd64;
  logic last, vbad, d32_bad;
  logic [2:0] band_next;
  logic [6:0] fm_next, fr_next, fm_fix, fr_fix;
  logic [7:0] r_d32;
  int unsigned seed = 32'd20122026;
  real scale = 1.0;
  real lsb_m = 1.0, lsb_r = 1.0;   // the main's and the replica's fine step, times the model's
  logic [2:0] cap_band;
  logic [6:0] cap_fm, cap_fr;   // the rings' frequency factor (a case moves the target against the bands)

  // the settings at their reset values (a variable: Icarus selects no member of a parameter)
  cfg_t cfg_rst = CfgReset;

  emilc_search #(.DiffW(DiffW)) dut (
    .clk_i(clk), .rst_ni(rst_n), .band_init_i(band_init), .band_win_i(band_win),
    .fine_win_i(fine_win), .ver_win_i(ver_win), .ver_fix_i(ver_fix), .m_count_i(m_count),
    .r_count_i(r_count), .tgt_m_i(tgt_m), .tgt_r_i(tgt_r), .err_m_i(err_m), .err_r_i(err_r),
    .cm_i(cm), .fm_i(fm), .fr_i(fr), .vtol_sh_i(cfg_rst.vtol_sh), .last_o(last), .band_next_o(band_next), .fm_next_o(fm_next),
    .fr_next_o(fr_next), .vbad_o(vbad), .d32_bad_o(d32_bad), .fm_fix_o(fm_fix), .fr_fix_o(fr_fix), .m_d32_o(),
    .r_d32_o(r_d32)
  );

  always #5 clk = ~clk;

  function automatic real f(int band, int fine, real mis);
    real d;
    d = fine - 64;
    return Base * (Ratio ** band) * (1.0 + Lsb * (mis == 0.0 ? lsb_m : lsb_r) * d + Bow * d * d) *
           (1.0 + mis) * scale;
  endfunction

  function automatic int cnt(real freq, int w);
    real u;
    u = ($urandom(seed) % 1000) / 1000.0;
    seed = seed * 32'd1103515245 + 32'd12345;
    return int'($floor(freq * w * 10.0e-9 / 32.0 + u));
  endfunction

  // One window of W cycles at the codes now: counts, targets and errors set, the pulse given.
  task automatic win(input int w, input int n, input int kind);
    int cmv, crv;
    cmv = cnt(f(cm, fm, 0.0), w);
    crv = cnt(f(cm, fr, RepMis), w);
    @(negedge clk);
    m_count = CntW'(cmv);
    r_count = CntW'(crv);
    tgt_m = CntW'(n * w / 16);
    tgt_r = CntW'(n * w / 16);
    err_m = DiffW'(cmv - n * w / 16);
    err_r = DiffW'(crv - n * w / 16);
    case (kind)
      0: band_win = 1'b1;
      1: fine_win = 1'b1;
      default: ver_win = 1'b1;
    endcase
    #1;
    // the next codes as the sequencer takes them, in the cycle of the pulse
    cap_band = band_next;
    cap_fm = fm_next;
    cap_fr = fr_next;
    @(negedge clk);
    {band_win, fine_win, ver_win} = '0;
  endtask

  function automatic int nearest(int band, real mis, real target);
    int best;
    real db, d;
    best = 0;
    db = 1.0e30;
    for (int c = 0; c < 128; c++) begin
      d = f(band, c, mis) - target;
      if (d < 0) d = -d;
      if (d < db) begin db = d; best = c; end
    end
    return best;
  endfunction

  // The whole search at N for a ring target; returns vbad.
  task automatic search(input int n, input real target, output bit bad);
    cm = 3'd4; fm = 7'd64; fr = 7'd64;
    @(negedge clk); band_init = 1'b1;
    @(negedge clk); band_init = 1'b0;
    for (int k = 0; k < 3; k++) begin
      win(256, n, 0);
      cm = cap_band;
      if (k == 2) begin fm = 7'd64; fr = 7'd64; end
    end
    for (int k = 0; k < 7; k++) begin
      win(512, n, 1);
      fm = cap_fm;
      fr = cap_fr;
    end
    win(2048, n, 2);
    @(negedge clk);
    bad = vbad;
    if (!vbad) begin
      ver_fix = 1'b1;
      @(negedge clk);
      ver_fix = 1'b0;
      #1;
      fm = fm_fix;
      fr = fr_fix;
    end
  endtask

  initial begin
    bit bad;
    real target, dm, db;
    int nb, nm, nr;
    #23 rst_n = 1'b1;
    for (int n = 12; n <= 16; n += 4) begin
      for (int i = 0; i < 15; i++) begin
        // the target N x 200 MHz is fixed; the search finds the codes of the model's rings
        target = n * 200.0e6;
        scale = 0.96 + 0.08 * i / 14.0;
        search(n, target, bad);
        expect_true(!bad, $sformatf("N = %0d scale %0.3f: vbad", n, scale));
        nb = 0;
        db = 1.0e30;
        for (int b = 0; b < 8; b++) begin
          dm = f(b, 64, 0.0) - target;
          if (dm < 0) dm = -dm;
          if (dm < db) begin db = dm; nb = b; end
        end
        dm = f(cm, 64, 0.0) - target;
        if (dm < 0) dm = -dm;
        expect_true(cm == nb || (dm - db) < 0.004 * target,
                    $sformatf("N = %0d scale %0.3f: band %0d, band %0d is nearer", n, scale, cm, nb));
        nm = nearest(cm, 0.0, target);
        nr = nearest(cm, RepMis, target);
        expect_true(fm == nm || fm == nm - 1,
                    $sformatf("N = %0d scale %0.3f: main fine %0d, nearest %0d", n, scale, fm, nm));
        expect_true(fr == nr || fr == nr - 1,
                    $sformatf("N = %0d scale %0.3f: replica fine %0d, nearest %0d", n, scale, fr, nr));
      end
    end
    scale = 0.6;   // every band under the target
    search(16, 16 * 200.0e6, bad);
    expect_true(bad, "a target above every band: vbad_o not set");
    scale = 1.6;   // every band over the target
    search(12, 12 * 200.0e6, bad);
    expect_true(bad, "a target under every band: vbad_o not set");
    // the step estimates' floor
    scale = 1.0;
    for (int n = 12; n <= 16; n += 4) begin
      real lsbs[6];
      bit  want[6];
      // 0.06 %: d32 = (32 x 0.0006 + 0.002 of the bow) 32 N +- 2 = 0.68 N +- 2, under N, over N / 2
      lsbs = '{0.0, 0.25, 0.3, 0.75, 1.0, 1.5};
      want = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
      for (int j = 0; j < 6; j++) begin
        for (int ring = 0; ring < 2; ring++) begin
          lsb_m = (ring == 0) ? lsbs[j] : 1.0;
          lsb_r = (ring == 1) ? lsbs[j] : 1.0;
          search(n, n * 200.0e6, bad);
          expect_true(d32_bad === want[j] && (!want[j] || bad),
                      $sformatf("N = %0d, the %s's LSB %0.2f %%: d32_bad_o %0b, vbad_o %0b", n,
                                ring == 0 ? "main" : "replica", 0.2 * lsbs[j], d32_bad, bad));
        end
      end
    end
    lsb_m = 1.0;
    lsb_r = 1.0;
    tb_done();
  end
endmodule
