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

  // Register addresses (reg_addr).
  localparam logic [3:0] AddrCtrl   = 4'h0;
  localparam logic [3:0] AddrNdiv   = 4'h1;
  localparam logic [3:0] AddrStatus = 4'h2;
  localparam logic [3:0] AddrManCm  = 4'h3;
  localparam logic [3:0] AddrManFm  = 4'h4;
  localparam logic [3:0] AddrManCr  = 4'h5;
  localparam logic [3:0] AddrManFr  = 4'h6;
  localparam logic [3:0] AddrCm     = 4'h7;
  localparam logic [3:0] AddrFm     = 4'h8;
  localparam logic [3:0] AddrCr     = 4'h9;
  localparam logic [3:0] AddrFr     = 4'hA;
  localparam logic [3:0] AddrOffset = 4'hB;
  localparam logic [3:0] AddrLolCnt = 4'hC;
  localparam logic [3:0] AddrTrkCnt = 4'hD;
  localparam logic [3:0] AddrFlags  = 4'hE;
  localparam logic [3:0] AddrLolCfg = 4'hF;

endpackage
