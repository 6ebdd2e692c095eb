// emilc_freq_cnt: frequency counter of one ring/32 clock, read in the clk domain.
//
// Ring domain: a reset synchroniser clocked by ring_ck_i (its own, so the counter leaves reset
// cleanly on the ring's clock) and a free-running Gray-code counter of every ring_ck_i edge.
// Crossing: a two-flop synchroniser of the Gray word into clk_i, then Gray to binary and one
// register (bin_q), all in the clk domain.
// Window: start_i (a one-cycle pulse) opens a measurement. The counter first waits settle_i clk
// cycles (WINCFG[3:0], 8 at reset; 0 acts as 1), so that a code change made with start_i has reached the ring and the synchroniser's
// pipeline before the window opens; it then takes a reference sample of bin_q and, every W clk
// cycles after it (W = 256 << len_i, len_i taken at start_i), gives count_o = bin_q - reference
// (modulo 2^Width) with a one-cycle done_o pulse, and takes that sample as the next reference.
// Windows therefore follow each other with no edge lost until the next start_i. Both samples
// of a window see the same pipeline delay, so the window is exactly W clk cycles long; the count
// is the true number of ring/32 edges in it within +-1 (the two sample instants each fall
// somewhere between two ring edges).
// Stall: stall_o is high while bin_q has not changed for StallCycles clk cycles in a row (40 ns
// with no ring/32 edge: a ring under 0.8 GHz, that is a stopped one). A running ring/32 clock
// of 50 MHz or more (a ring of 1.6 GHz or more; the rings run 2.4 GHz and up in use) has an edge
// every 20 ns, so bin_q changes at least every second cycle, or every third when the
// synchroniser resolves an edge one cycle late. A window in which stall_o rose holds a short
// count (the tracking refuses it).
module emilc_freq_cnt #(
  parameter int unsigned Width = 13
) (
  input  logic             clk_i,       // 100 MHz logic clock
  input  logic             rst_ni,      // clk-domain reset (already synchronised to clk_i)
  input  logic             ring_ck_i,   // ring/32 clock, asynchronous to clk_i
  input  logic             ring_rst_ni, // asynchronous chip reset, synchronised here to ring_ck_i
  input  logic             start_i,     // open a new window (restarts any window running)
  input  logic [1:0]       len_i,       // window length code, W = 256 << len_i
  input  logic [3:0]       settle_i,    // clk cycles from start_i to the window's opening
  output logic             done_o,      // one-cycle pulse: count_o holds a new window's count
  output logic [Width-1:0] count_o,     // ring/32 edges in the last window
  output logic             stall_o      // no ring/32 edge for StallCycles clk cycles (now)
);

  // Settling time after start_i (settle_i): 2 synchroniser flops and bin_q make 3 clk cycles of
  // pipeline; the reset value of 8 cycles also covers the ring's transient after a band switch
  // (a few ring periods) and the ring/32 divider chain.
  localparam int unsigned TimerW = 11;  // counts W - 1 up to 2047
  localparam int unsigned StallCycles = 4;  // cycles without a change of bin_q: stopped

  // ---- ring clock domain ----
  logic ring_rst_n;
  logic [Width-1:0] ring_gray;

  emilc_rst_sync u_ring_rst_sync (
    .clk_i  (ring_ck_i),
    .rst_ni (ring_rst_ni),
    .rst_no (ring_rst_n)
  );

  emilc_gray_cnt #(.Width(Width)) u_gray_cnt (
    .clk_i  (ring_ck_i),
    .rst_ni (ring_rst_n),
    .gray_o (ring_gray)
  );

  // ---- crossing into clk ----
  logic [Width-1:0] gray_sync;
  logic [Width-1:0] bin_d, bin_q;

  emilc_sync2 #(.Width(Width)) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ring_gray),
    .q_o    (gray_sync)
  );

  emilc_gray2bin #(.Width(Width)) u_gray2bin (
    .gray_i (gray_sync),
    .bin_o  (bin_d)
  );

  // ---- window timer (clk domain) ----
  typedef enum logic [1:0] {
    PhIdle   = 2'd0,
    PhSettle = 2'd1,
    PhRun    = 2'd2
  } phase_e;

  phase_e            phase_q, phase_d;
  logic [3:0]        settle_q, settle_d;
  logic [TimerW-1:0] timer_q, timer_d;
  logic [1:0]        len_q, len_d;
  logic [Width-1:0]  ref_q, ref_d;
  logic [Width-1:0]  count_q, count_d;
  logic              done_q, done_d;
  logic [TimerW-1:0] win_last;  // W - 1 for the stored length
  logic [2:0]        still_q, still_d;  // cycles in a row with bin_q unchanged (saturating)

  always_comb begin
    if (bin_d != bin_q) begin
      still_d = '0;
    end else if (still_q != 3'd7) begin
      still_d = still_q + 3'd1;
    end else begin
      still_d = still_q;
    end
  end

  always_comb begin
    win_last = TimerW'((256 << len_q) - 1);
  end

  always_comb begin
    phase_d  = phase_q;
    settle_d = settle_q;
    timer_d  = timer_q;
    len_d    = len_q;
    ref_d    = ref_q;
    count_d  = count_q;
    done_d   = 1'b0;
    if (start_i) begin
      phase_d  = PhSettle;
      settle_d = (settle_i == '0) ? '0 : settle_i - 4'd1;
      len_d    = len_i;
    end else begin
      unique case (phase_q)
        PhSettle: begin
          if (settle_q == '0) begin
            phase_d = PhRun;
            ref_d   = bin_q;
            timer_d = win_last;
          end else begin
            settle_d = settle_q - 1'b1;
          end
        end
        PhRun: begin
          if (timer_q == '0) begin
            count_d = bin_q - ref_q;
            ref_d   = bin_q;
            done_d  = 1'b1;
            timer_d = win_last;
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end
        default: ;  // PhIdle: wait for start_i
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bin_q    <= '0;
      still_q  <= '0;
      phase_q  <= PhIdle;
      settle_q <= '0;
      timer_q  <= '0;
      len_q    <= '0;
      ref_q    <= '0;
      count_q  <= '0;
      done_q   <= 1'b0;
    end else begin
      bin_q    <= bin_d;
      still_q  <= still_d;
      phase_q  <= phase_d;
      settle_q <= settle_d;
      timer_q  <= timer_d;
      len_q    <= len_d;
      ref_q    <= ref_d;
      count_q  <= count_d;
      done_q   <= done_d;
    end
  end

  assign done_o  = done_q;
  assign count_o = count_q;
  assign stall_o = still_q >= 3'(StallCycles);

endmodule
