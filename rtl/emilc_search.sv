// emilc_search: the band and fine searches and the verification's code correction (clk domain),
// the datapath of emilc_seq's states StBand, StFine and StVerify. The sequencer runs the
// windows and the states and gives the window ends as one-cycle pulses; this module keeps the
// search's registers and gives the next codes. The sequence is in docs/registers.md.
//   band_init_i  the band search starts (bit 2 is the first trial)
//   band_win_i   a band trial's window ended (StBand): its count is kept as the count at b or
//                b + 1; band_next_o is the next trial, or after the last bit (last_o) the band
//                chosen; after the last bit the fine search's bit 6 is next
//   fine_win_i   a fine trial's windows ended (StFine, both rings): the first two trials' counts
//                give each ring's fine step d32; fm_next_o, fr_next_o are the next trials, or
//                after the last bit (last_o) the searched codes
//   ver_win_i    the verification window ended: vbad_o (either ring off its target by more
//                than target >> vtol_sh_i, target/128 at reset (WINCFG[7:4] = 7), or either
//                ring's fine step estimate d32 under N: d32_bad_o)
//                and the saturated errors are registered
//   ver_fix_i    the corrections are registered; fm_fix_o, fr_fix_o are the corrected codes
module emilc_search
  import emilc_pkg::*;
#(
  parameter int unsigned DiffW = CntW + 1
) (
  input  logic                    clk_i,
  input  logic                    rst_ni,
  input  logic                    band_init_i,
  input  logic                    band_win_i,
  input  logic                    fine_win_i,
  input  logic                    ver_win_i,
  input  logic                    ver_fix_i,
  input  logic [CntW-1:0]         m_count_i,
  input  logic [CntW-1:0]         r_count_i,
  input  logic [CntW-1:0]         tgt_m_i,    // the targets of the windows running now
  input  logic [CntW-1:0]         tgt_r_i,
  input  logic signed [DiffW-1:0] err_m_i,    // count - target
  input  logic signed [DiffW-1:0] err_r_i,
  input  logic [2:0]              cm_i,       // the codes applied now
  input  logic [6:0]              fm_i,
  input  logic [6:0]              fr_i,
  input  logic [3:0]              vtol_sh_i,  // Verify tolerance: target >> vtol_sh_i
  output logic                    last_o,     // the trial running now is the search's last bit
  output logic [2:0]              band_next_o,
  output logic [6:0]              fm_next_o,
  output logic [6:0]              fr_next_o,
  output logic                    vbad_o,
  output logic                    d32_bad_o,  // vbad_o for a fine step estimate too small
  output logic [6:0]              fm_fix_o,
  output logic [6:0]              fr_fix_o,
  output logic [7:0]              m_d32_o,    // the main ring's fine step (read-back)
  output logic [7:0]              r_d32_o     // the replica's fine step (for the tracking)
);

  logic [2:0]        bit_q, bit_d;             // search bit index
  logic [CntW-1:0]   lo_cnt_q, lo_cnt_d, hi_cnt_q, hi_cnt_d;  // band search: counts at b, b + 1
  logic              lo_ok_q, lo_ok_d, hi_ok_q, hi_ok_d;
  // fine search: the count of the first trial (fine 64), then each ring's fine step as the
  // count difference of the first two trials (32 codes apart, 512-cycle windows)
  logic [9:0]        m_c64_q, m_c64_d, r_c64_q, r_c64_d;   // a 512-cycle count is under 1024
  logic [7:0]        m_d32_q, m_d32_d, r_d32_q, r_d32_d;   // saturated at 255
  // verification: the errors (saturated), the failed tolerance, the corrections
  logic signed [7:0] em_q, em_d, er_q, er_d;
  logic              vbad_q, vbad_d;
  logic              d32_bad_q, d32_bad_d;
  logic signed [3:0] fixm_q, fixm_d, fixr_q, fixr_d;
  logic signed [DiffW-1:0] tol_v;
  logic [7:0]        d32_min;
  logic [2:0]        band_next;
  logic [6:0]        fm_next, fr_next;

  // ---- band search step ----
  // band_high: the trial band's main count is over the target, so its bit is cleared. While
  // bits remain, band_next is the next trial; after the last bit it is the band chosen: the
  // search result b, or b + 1 when b + 1 was measured (the last cleared trial is always b + 1)
  // and its count is nearer the target than b's (b's count is that of the last kept trial).
  logic            band_high;
  logic [2:0]      band_kept;
  logic            lo_ok_now, hi_ok_now;
  logic [CntW-1:0] lo_now, hi_now, below, above;

  always_comb begin
    band_high = m_count_i > tgt_m_i;
    band_kept = band_high ? (cm_i & ~(3'd1 << bit_q)) : cm_i;
    lo_ok_now = lo_ok_q || !band_high;
    hi_ok_now = hi_ok_q || band_high;
    lo_now    = band_high ? lo_cnt_q : m_count_i;
    hi_now    = band_high ? m_count_i : hi_cnt_q;
    below     = tgt_m_i - lo_now;
    above     = hi_now - tgt_m_i;
    if (bit_q != 3'd0) begin
      band_next = band_kept | (3'd1 << (bit_q - 3'd1));
    end else if (lo_ok_now && hi_ok_now && above < below) begin
      band_next = band_kept + 3'd1;
    end else begin
      band_next = band_kept;
    end
  end

  // ---- fine search step ----
  // Each ring's own binary search: the trial bit is cleared when that ring's count is over its
  // target, then the next bit is set as the next trial.
  logic [6:0] fm_kept, fr_kept;

  always_comb begin
    fm_kept = (m_count_i > tgt_m_i) ? (fm_i & ~(7'd1 << bit_q)) : fm_i;
    fr_kept = (r_count_i > tgt_r_i) ? (fr_i & ~(7'd1 << bit_q)) : fr_i;
    if (bit_q != 3'd0) begin
      fm_next = fm_kept | (7'd1 << (bit_q - 3'd1));
      fr_next = fr_kept | (7'd1 << (bit_q - 3'd1));
    end else begin
      fm_next = fm_kept;
      fr_next = fr_kept;
    end
  end

  // ---- verification: the code correction ----
  // At StVerify's end each ring's count error e (2048-cycle window, counts) and its fine step
  // L = d32 / 8 counts a code at 2048 cycles (d32: the count difference of 32 codes at 512
  // cycles, times 4 for the window, over 32) predict the error of code c + k as e + k L. The
  // correction is the largest k in -3..+3 with e + k L <= 0, that is 8 e + k d32 <= 0 (the
  // error grows with k: every k up to the one sought satisfies it); -3 when none does.
  // A count is known to +-1 (0.05..0.07 %), under half the smallest fine step (0.15 %), so the
  // code kept is the ring's nearest code or the one under it, and the two rings' codes, each
  // taken the same way, differ by their nearest codes' difference within one.
  // The correction is used only when the verification passes (|e| <= target/128 at reset, at
  // most 22 counts; a wider WINCFG tolerance gives the largest move, 3 codes, to any error over
  // 63 counts, which is 3 or more codes), so e is taken saturated at +-63; d32 is stored saturated at 255 (a 32-code
  // difference is about 30 to 50 counts). The work is spread over StVerify's last clk cycles:
  // the window's end registers the saturated errors and the tolerance check, the next cycle the
  // corrections, the next the codes, the last the offset (their difference).
  logic signed [7:0] em_now, er_now;
  logic signed [3:0] fix_m, fix_r;

  function automatic logic signed [7:0] sat_err(input logic signed [DiffW-1:0] e);
    if (e > DiffW'(63)) return 8'sd63;
    if (e < -DiffW'(63)) return -8'sd63;
    return e[7:0];
  endfunction

  function automatic logic signed [3:0] code_fix(input logic signed [7:0] e,
                                                 input logic [7:0] d32);
    // With a = 8 |e| and the multiples j d32 (j = 1..3): for e <= 0 the largest k >= 0 with
    // k d32 <= a, the number of multiples at or under a; for e > 0 the k < 0 of the smallest
    // |k| with |k| d32 >= a, one plus the number of the first two multiples under a.
    logic [6:0]  mag;
    logic [9:0]  a, d1, d2, d3;
    logic [1:0]  up, down;
    mag = (e < 0) ? 7'(-e) : 7'(e);
    a  = {mag, 3'b000};
    d1 = {2'b00, d32};
    d2 = {1'b0, d32, 1'b0};
    d3 = d1 + d2;
    up   = 2'(d1 <= a) + 2'(d2 <= a) + 2'(d3 <= a);
    down = 2'd1 + 2'(d1 < a) + 2'(d2 < a);
    return (e <= 0) ? $signed({2'b00, up}) : -$signed({2'b00, down});
  endfunction

  // The count difference of the first two fine trials, 32 codes apart: the later trial's count
  // (fine 96 when bit 6 was kept, else 32) against the first's (fine 64), taken in 10 bits (a
  // 512-cycle count is under 1024: 704 at the fastest ring a block may see), the higher code's
  // less the lower's, 0 if negative, saturated at 255.
  function automatic logic [7:0] step32(input logic [9:0] later, input logic [9:0] first,
                                        input logic later_above);
    logic signed [10:0] d;
    d = later_above ? $signed({1'b0, later}) - $signed({1'b0, first})
                    : $signed({1'b0, first}) - $signed({1'b0, later});
    if (d < 0) return 8'd0;
    if (d > 11'sd255) return 8'd255;
    return d[7:0];
  endfunction

  function automatic logic [6:0] code_add(input logic [6:0] c, input logic signed [3:0] k);
    logic signed [8:0] sum;
    sum = $signed({2'b00, c}) + 9'(k);
    if (sum < 0) return 7'd0;
    if (sum > 9'sd127) return 7'd127;
    return sum[6:0];
  endfunction

  always_comb begin
    em_now = sat_err(err_m_i);
    er_now = sat_err(err_r_i);
    fix_m  = code_fix(em_q, m_d32_q);
    fix_r  = code_fix(er_q, r_d32_q);
    fm_fix_o = code_add(fm_i, fixm_q);
    fr_fix_o = code_add(fr_i, fixr_q);
  end

  // ---- verification: the fine step estimates' floor ----
  // d32 is the count difference of 32 codes in 512-cycle windows, whose target is 32 N. The
  // smallest fine LSB that a ring has is 0.15 % (the largest 0.3 %), so a real d32 is at least
  // 32 x 0.0015 x 32 N = 1.536 N counts, less 2 for the two counts' +-1: 16.4 at N = 12, 22.6 at
  // N = 16. An estimate under N (a step under 1/1024 = 0.098 % a code, two thirds of the
  // smallest LSB) cannot come from a ring whose fine code works: a fine DAC that does not move
  // the frequency gives 0 +- 2 (step32 returns 0 for a negative difference). Such an estimate
  // fails the verification (the tracking could not step with it, and the correction would
  // take 3 codes for any error). N is tgt_m_i >> 7 at the verification's 2048-cycle window.
  // ---- registers ----
  always_comb begin
    tol_v    = $signed({1'b0, tgt_m_i >> vtol_sh_i});
    d32_min  = 8'(tgt_m_i >> 7);
    bit_d    = bit_q;
    lo_cnt_d = lo_cnt_q;
    hi_cnt_d = hi_cnt_q;
    lo_ok_d  = lo_ok_q;
    hi_ok_d  = hi_ok_q;
    m_c64_d  = m_c64_q;
    r_c64_d  = r_c64_q;
    m_d32_d  = m_d32_q;
    r_d32_d  = r_d32_q;
    em_d     = em_q;
    er_d     = er_q;
    vbad_d   = vbad_q;
    d32_bad_d = d32_bad_q;
    fixm_d   = fixm_q;
    fixr_d   = fixr_q;
    if (band_init_i) begin
      bit_d   = 3'd2;
      lo_ok_d = 1'b0;
      hi_ok_d = 1'b0;
    end
    if (band_win_i) begin
      bit_d = (bit_q != 3'd0) ? bit_q - 3'd1 : 3'd6;
      if (band_high) begin
        hi_cnt_d = m_count_i;
        hi_ok_d  = 1'b1;
      end else begin
        lo_cnt_d = m_count_i;
        lo_ok_d  = 1'b1;
      end
    end
    if (fine_win_i) begin
      // the first two trials' counts: fine 64, then 32 or 96 (the ring's fine step)
      if (bit_q == 3'd6) begin
        m_c64_d = m_count_i[9:0];
        r_c64_d = r_count_i[9:0];
      end
      if (bit_q == 3'd5) begin
        m_d32_d = step32(m_count_i[9:0], m_c64_q, fm_i[6]);
        r_d32_d = step32(r_count_i[9:0], r_c64_q, fr_i[6]);
      end
      if (bit_q != 3'd0) bit_d = bit_q - 3'd1;
    end
    if (ver_win_i) begin
      d32_bad_d = m_d32_q < d32_min || r_d32_q < d32_min;
      vbad_d = err_m_i > tol_v || err_m_i < -tol_v || err_r_i > tol_v || err_r_i < -tol_v ||
               d32_bad_d;
      em_d   = em_now;
      er_d   = er_now;
    end
    if (ver_fix_i) begin
      fixm_d = fix_m;
      fixr_d = fix_r;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bit_q    <= '0;
      lo_cnt_q <= '0;
      hi_cnt_q <= '0;
      lo_ok_q  <= 1'b0;
      hi_ok_q  <= 1'b0;
      m_c64_q  <= '0;
      r_c64_q  <= '0;
      m_d32_q  <= '0;
      r_d32_q  <= '0;
      em_q     <= '0;
      er_q     <= '0;
      vbad_q   <= 1'b0;
      d32_bad_q <= 1'b0;
      fixm_q   <= '0;
      fixr_q   <= '0;
    end else begin
      bit_q    <= bit_d;
      lo_cnt_q <= lo_cnt_d;
      hi_cnt_q <= hi_cnt_d;
      lo_ok_q  <= lo_ok_d;
      hi_ok_q  <= hi_ok_d;
      m_c64_q  <= m_c64_d;
      r_c64_q  <= r_c64_d;
      m_d32_q  <= m_d32_d;
      r_d32_q  <= r_d32_d;
      em_q     <= em_d;
      er_q     <= er_d;
      vbad_q   <= vbad_d;
      d32_bad_q <= d32_bad_d;
      fixm_q   <= fixm_d;
      fixr_q   <= fixr_d;
    end
  end

  assign last_o      = bit_q == 3'd0;
  assign band_next_o = band_next;
  assign fm_next_o   = fm_next;
  assign fr_next_o   = fr_next;
  assign vbad_o      = vbad_q;
  assign d32_bad_o   = d32_bad_q;
  assign m_d32_o     = m_d32_q;
  assign r_d32_o     = r_d32_q;

endmodule
