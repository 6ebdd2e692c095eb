// emilc_pkg: constants shared by the EMILC controller's modules and its test benches.
//
// Clock plan: clk = ref/2 = 100 MHz (10 ns). ckm and ckr are the main and replica ring/32
// clocks (ring 2.4..3.2 GHz in use, so 75..100 MHz; the blocks see up to 4.4 GHz, 137.5 MHz at
// ring/32), free-running and asynchronous to clk.
//
// Window arithmetic: in a window of W clk cycles a ring at N x 200 MHz gives
// (N x 200 MHz / 32) x (W x 10 ns) = N * W / 16 ring/32 edges. Windows here are W = 256 << len,
// so the target count is N << (len + 4).
package emilc_pkg;

  // Width of the Gray-code ring counters and of a window's count. The largest count is the
  // 2048-cycle window at the fastest ring a block may see (4.4 GHz): 4.4e9 / 32 * 20.48 us =
  // 2816 edges, under 2^12; 13 bits keep a factor of 2 of headroom, so a window's difference
  // (modulo 2^13) never wraps.
  localparam int unsigned CntW = 13;

  // Window length codes: W = 256 << len clk cycles (the counters also take len = 2, 1024
  // cycles, which the sequencer does not use).
  localparam logic [1:0] Win256  = 2'd0;  // 2.56 us, band search and lock windows
  localparam logic [1:0] Win512  = 2'd1;  // 5.12 us, fine search
  localparam logic [1:0] Win2048 = 2'd3;  // 20.48 us, verification, replica drift tracking

  // Sequencer states, as read in STATUS[7:4].
  typedef enum logic [3:0] {
    StIdle    = 4'd0,  // one cycle after reset, then autostart
    StWait    = 4'd1,  // rings start-up wait
    StBand    = 4'd2,  // binary band search, main and replica on the same band code
    StFine    = 4'd3,  // binary fine search, main (injection off) and replica at once
    StVerify  = 4'd4,  // one window at the searched codes: tolerance check, offset trim
    StLockDet = 4'd5,  // injection on, waiting for K windows at the target
    StLocked  = 4'd6,  // locked, background drift tracking, loss-of-lock watch
    StFail    = 4'd7,  // calibration failure, injection off, until CTRL.start
    StManual  = 4'd8   // codes and injection from the MAN registers
  } seq_state_e;

  // Register addresses: reg_addr is 4 bits (the table of blocks of the specification fixes the
  // port), and the 16 addresses of page 0 hold the controller's planned map. The settings and
  // the read-back are reached through a page field, CTRL[7:6] (CTRL sits at 0x0 on every page,
  // so that the page can always be set back): page 0 the map below (the page at reset, so that
  // software that never sets a page sees that map alone), page 1 the sequence's eight settings
  // at 0x1..0x8, page 2 the eight read-back registers at 0x1..0x8; every other address of pages
  // 1..3 reads 0 and ignores writes.
  localparam int unsigned AddrW = 4;
  localparam int unsigned PageW = 2;
  localparam int unsigned CtrlPageLsb = 6;   // CTRL[7:6]: the page
  localparam logic [PageW-1:0] Page0        = 2'd0;  // control, status and codes
  localparam logic [PageW-1:0] PageSettings = 2'd1;  // the sequence's settings
  localparam logic [PageW-1:0] PageReadback = 2'd2;  // counts, fine step estimates and H
  // page 0
  localparam logic [AddrW-1:0] AddrCtrl    = 4'h0;  // every page
  localparam logic [AddrW-1:0] AddrNdiv    = 4'h1;
  localparam logic [AddrW-1:0] AddrStatus  = 4'h2;
  localparam logic [AddrW-1:0] AddrManCm   = 4'h3;
  localparam logic [AddrW-1:0] AddrManFm   = 4'h4;
  localparam logic [AddrW-1:0] AddrManCr   = 4'h5;
  localparam logic [AddrW-1:0] AddrManFr   = 4'h6;
  localparam logic [AddrW-1:0] AddrCm      = 4'h7;
  localparam logic [AddrW-1:0] AddrFm      = 4'h8;
  localparam logic [AddrW-1:0] AddrCr      = 4'h9;
  localparam logic [AddrW-1:0] AddrFr      = 4'hA;
  localparam logic [AddrW-1:0] AddrOffset  = 4'hB;
  localparam logic [AddrW-1:0] AddrLolCnt  = 4'hC;
  localparam logic [AddrW-1:0] AddrTrkCnt  = 4'hD;
  localparam logic [AddrW-1:0] AddrFlags   = 4'hE;
  localparam logic [AddrW-1:0] AddrLolCfg  = 4'hF;
  // page 1 (PageSettings)
  localparam logic [AddrW-1:0] AddrLockK   = 4'h1;
  localparam logic [AddrW-1:0] AddrLockTry = 4'h2;
  localparam logic [AddrW-1:0] AddrLockThr = 4'h3;
  localparam logic [AddrW-1:0] AddrWait    = 4'h4;
  localparam logic [AddrW-1:0] AddrWinCfg  = 4'h5;
  localparam logic [AddrW-1:0] AddrTrkMgn  = 4'h6;
  localparam logic [AddrW-1:0] AddrTrkFast = 4'h7;
  localparam logic [AddrW-1:0] AddrTrkQuiet = 4'h8;
  // page 2 (PageReadback)
  localparam logic [AddrW-1:0] AddrMcntLo  = 4'h1;
  localparam logic [AddrW-1:0] AddrMcntHi  = 4'h2;
  localparam logic [AddrW-1:0] AddrRcntLo  = 4'h3;
  localparam logic [AddrW-1:0] AddrRcntHi  = 4'h4;
  localparam logic [AddrW-1:0] AddrMd32    = 4'h5;
  localparam logic [AddrW-1:0] AddrRd32    = 4'h6;
  localparam logic [AddrW-1:0] AddrHstepLo = 4'h7;
  localparam logic [AddrW-1:0] AddrHstepHi = 4'h8;

  // The sequence's settings (page 1, registers 0x1..0x8), as the register block gives them to the
  // sequencer, the counters, lock detection and tracking. docs/registers.md gives each one's
  // meaning and the reason for its reset value.
  typedef struct packed {
    logic [4:0] lock_k;      // LOCKK: windows in a row with |E| <= lock_band for lock (0: 1)
    logic [6:0] lock_tries;  // LOCKTRY: lock windows before Fail (0: 1)
    logic [3:0] lock_band;   // LOCKTHR[3:0]: |E| <= lock_band counts as a window at the target
    logic [3:0] loss_thr;    // LOCKTHR[7:4]: |E| > loss_thr in Locked is a loss of lock
    logic [7:0] wait_cyc;    // WAIT: clk cycles of the rings' start-up wait (0: 1)
    logic [3:0] settle;      // WINCFG[3:0]: clk cycles from a window's start to its opening (0: 1)
    logic [3:0] vtol_sh;     // WINCFG[7:4]: Verify tolerance, target >> vtol_sh
    logic [3:0] trk_back;    // TRKMGN[3:0]: step-back margin over H, counts of S
    logic [3:0] trk_judge;   // TRKMGN[7:4]: quiet-reversal margin, counts of S
    logic [3:0] trk_fast;    // TRKFAST[3:0]: one-window rule margin over 1.5 steps, counts of S
    logic [3:0] trk_ref_sh;  // TRKFAST[7:4]: a replica window further than target >> this is refused
    logic [4:0] trk_quiet;   // TRKQUIET: windows without a step before a step whose reversal is judged
  } cfg_t;

  // The reset values: the constants that the sequence was designed and measured with, in the
  // order of cfg_t's fields (a concatenation: Icarus reads no named assignment pattern here).
  localparam cfg_t CfgReset = {
    5'd8,    // lock_k
    7'd32,   // lock_tries
    4'd1,    // lock_band
    4'd1,    // loss_thr
    8'd128,  // wait_cyc
    4'd8,    // settle
    4'd7,    // vtol_sh
    4'd2,    // trk_back
    4'd2,    // trk_judge
    4'd8,    // trk_fast
    4'd6,    // trk_ref_sh
    5'd8     // trk_quiet
  };

endpackage
