// settings_tb: emilc_ctrl around the behavioural ring model of tb_rings.svh, in Icarus: the
// sequence's settings (page 1, registers 0x1..0x8) reach the rules they set, and the read-back
// addresses (page 2, 0x1..0x8) show the counts, the fine step estimates and H. The pages are set
// through CTRL[7:6] by tb_bus.svh's set_page, as software does it.
// Ring model (as in faults_tb.sv): with inj_en the main is locked (exactly N x 200 MHz) when its
// free-running frequency is within 1 % of N x 200 MHz; while hold_on it runs at N x 200 MHz x
// (1 + hold_off) instead (with inj_en) and does not lock. The replica runs free (RepMis). ckm, ckr
// are ring/32; clk 100 MHz; N = 16. Each run is a CTRL.start (written 0x01), timed in clk cycles
// from the write to `locked` or `cal_fail`; every wait is a bounded count of clk cycles.
// Cases (each prints `settings_tb: case NAME: pass` or FAIL):
//   reset_values  the eight settings read their reset values (CfgReset) through the port
//   lock_k        LOCKK = 4: locked 4 lock windows (1024 cycles) sooner than at LOCKK = 8
//   wait          WAIT = 28: locked 100 cycles sooner than at WAIT = 128
//   settle        WINCFG settle 4: locked 48 cycles sooner than at settle 8 (12 window starts
//                 before the lock windows, each 4 cycles shorter)
//   vtol          WINCFG tolerance shift 12 (target >> 12, 0 counts at N = 16): cal_fail at the
//                 end of Verify; at 7 (target/128) the same rings lock
//   lock_tries    a main held 0.5 % off: cal_fail 24 lock windows (6144 cycles) sooner with
//                 LOCKTRY = 8 than with 32
//   lock_band     a main held 0.15 % off: with LOCKTHR band 1 no lock (cal_fail); with band 4
//                 (a ring passes when |d| < 5 / (8 x 256) = 0.24 %) it reaches locked
//   loss_thr      a locked main pushed 0.1 % off (E grows 0.256 a window): lol within 12 windows
//                 at LOCKTHR loss 1, and not before 30 windows (nor after 40) at loss 8
//   trk_refuse    TRKFAST refusal shift 12 (target >> 12 = 0 counts): FLAGS[0] (tracking frozen)
//                 within 4 replica windows of injection; at 6 (target/64) FLAGS stays 0
//   trk_margins   TRKFAST fast 3 and TRKMGN back 5 give the tracking's one-window threshold
//                 3 H / 4 + 3 and its step-back threshold H + 4 x 5 (white box: the thresholds
//                 in emilc_track by hierarchical name); the quiet-reversal margin and TRKQUIET
//                 are checked for read-back only (regs_tb)
//   readback      after lock: MCNT and RCNT read the counters' last window counts (the low byte
//                 and the high bits of one value) and the main's is 16 N = 256 +-1; MD32, RD32
//                 and HSTEP read the search's estimates and the tracking's H
// Self-checking: prints each failure, exits non-zero on any.
`timescale 1ns / 1fs
module settings_tb;
  import emilc_pkg::*;

`define TB_NAME "settings"
`define TB_FAIL_AT
`include "tb_rings.svh"
`include "tb_check.svh"

  bit  hold_on = 1'b0;
  real hold_off = 0.0;

  function automatic real f_main();
    real target, off;
    target = n_ring * Fref;
    off = f_free(cm, fm, 0.0) / target - 1.0;
    if (inj_en && hold_on) return target * (1.0 + hold_off);
    if (inj_en && off < 0.01 && off > -0.01) return target;
    return f_free(cm, fm, 0.0);
  endfunction

  always #(16.0e9 / f_main()) ckm = ~ckm;
  always #(16.0e9 / f_free(cr, fr, RepMis)) ckr = ~ckr;

  // A start (CTRL 0x01), then the cycles to locked and to cal_fail (-1: not within max_cycles).
  task automatic run_start(input int max_cycles, output int t_lock, output int t_fail);
    wr(AddrCtrl, 8'h01);
    t_lock = -1;
    t_fail = -1;
    for (int i = 1; i <= max_cycles; i++) begin
      @(posedge clk); #1;
      if (t_lock < 0 && locked === 1'b1) t_lock = i;
      if (t_fail < 0 && cal_fail === 1'b1) t_fail = i;
      if (t_lock >= 0 || t_fail >= 0) return;
    end
  endtask

  task automatic expect_rd(input logic [5:0] a, input logic [7:0] exp, input string what);
    logic [7:0] d;
    rd(a, d);
    expect_true(d === exp, $sformatf("%s: address 0x%h read 0x%h, expected 0x%h", what, a, d, exp));
  endtask

  initial begin
    int base, t_lock, t_fail, t_fail32;
    logic [7:0] d, lo, hi;
    logic [CntW-1:0] cnt_at_read;
    #12 rst_n = 1'b1;
    cycles_of(20);

    // reset_values
    expect_rd({PageSettings, AddrLockK}, 8'h08, "LOCKK reset");
    expect_rd({PageSettings, AddrLockTry}, 8'h20, "LOCKTRY reset");
    expect_rd({PageSettings, AddrLockThr}, 8'h11, "LOCKTHR reset");
    expect_rd({PageSettings, AddrWait}, 8'h80, "WAIT reset");
    expect_rd({PageSettings, AddrWinCfg}, 8'h78, "WINCFG reset");
    expect_rd({PageSettings, AddrTrkMgn}, 8'h22, "TRKMGN reset");
    expect_rd({PageSettings, AddrTrkFast}, 8'h68, "TRKFAST reset");
    expect_rd({PageSettings, AddrTrkQuiet}, 8'h08, "TRKQUIET reset");
    case_end("reset_values");

    // the time to lock at the reset settings
    run_start(20000, base, t_fail);
    $display("settings_tb: reset settings: locked %0d cycles after CTRL.start", base);
    expect_true(base > 8000 && base < 9000 && t_fail < 0,
                $sformatf("reset settings: locked after %0d cycles, cal_fail %0d", base, t_fail));

    // lock_k
    wr({PageSettings, AddrLockK}, 8'd4);
    run_start(20000, t_lock, t_fail);
    $display("settings_tb: lock_k 4: locked after %0d cycles (%0d sooner)", t_lock, base - t_lock);
    expect_true(absdiff(base - t_lock, 1024) <= 1,
                $sformatf("LOCKK 4: locked %0d cycles sooner, expected 1024", base - t_lock));
    wr({PageSettings, AddrLockK}, 8'd8);
    case_end("lock_k");

    // wait
    wr({PageSettings, AddrWait}, 8'd28);
    run_start(20000, t_lock, t_fail);
    $display("settings_tb: wait 28: locked after %0d cycles (%0d sooner)", t_lock, base - t_lock);
    expect_true(absdiff(base - t_lock, 100) <= 1,
                $sformatf("WAIT 28: locked %0d cycles sooner, expected 100", base - t_lock));
    wr({PageSettings, AddrWait}, 8'd128);
    case_end("wait");

    // settle
    wr({PageSettings, AddrWinCfg}, 8'h74);
    run_start(20000, t_lock, t_fail);
    $display("settings_tb: settle 4: locked after %0d cycles (%0d sooner)", t_lock, base - t_lock);
    expect_true(absdiff(base - t_lock, 48) <= 1,
                $sformatf("WINCFG settle 4: locked %0d cycles sooner, expected 48", base - t_lock));
    wr({PageSettings, AddrWinCfg}, 8'h78);
    case_end("settle");

    // vtol
    wr({PageSettings, AddrWinCfg}, 8'hC8);
    run_start(20000, t_lock, t_fail);
    $display("settings_tb: vtol 12: locked %0d, cal_fail %0d cycles after start", t_lock, t_fail);
    expect_true(t_lock < 0 && t_fail > 6000 && t_fail < 7000,
                $sformatf("WINCFG tolerance 12: locked %0d, cal_fail %0d (expected at Verify's end)",
                          t_lock, t_fail));
    wr({PageSettings, AddrWinCfg}, 8'h78);
    run_start(20000, t_lock, t_fail);
    expect_true(t_lock > 0 && t_fail < 0,
                $sformatf("WINCFG tolerance 7 again: locked %0d, cal_fail %0d", t_lock, t_fail));
    case_end("vtol");

    // lock_tries: a main that never locks
    hold_on = 1'b1;
    hold_off = 0.005;
    run_start(30000, t_lock, t_fail32);
    wr({PageSettings, AddrLockTry}, 8'd8);
    run_start(30000, t_lock, t_fail);
    $display("settings_tb: lock_tries: cal_fail %0d cycles after start at 32, %0d at 8", t_fail32,
             t_fail);
    expect_true(t_fail32 > 0 && t_fail > 0 && absdiff(t_fail32 - t_fail, 6144) <= 1,
                $sformatf("LOCKTRY 8: cal_fail %0d cycles sooner than at 32 (%0d, %0d), expected 6144",
                          t_fail32 - t_fail, t_fail32, t_fail));
    wr({PageSettings, AddrLockTry}, 8'd32);
    case_end("lock_tries");

    // lock_band: a main 0.15 % off
    hold_off = 0.0015;
    run_start(30000, t_lock, t_fail);
    $display("settings_tb: lock_band 1: locked %0d, cal_fail %0d", t_lock, t_fail);
    expect_true(t_lock < 0 && t_fail > 0,
                $sformatf("LOCKTHR band 1, a main 0.15 %% off: locked %0d, cal_fail %0d", t_lock, t_fail));
    wr({PageSettings, AddrLockThr}, 8'h14);
    run_start(30000, t_lock, t_fail);
    $display("settings_tb: lock_band 4: locked %0d, cal_fail %0d", t_lock, t_fail);
    expect_true(t_lock > 0 && t_fail < 0,
                $sformatf("LOCKTHR band 4, a main 0.15 %% off: locked %0d, cal_fail %0d", t_lock, t_fail));
    wr({PageSettings, AddrLockThr}, 8'h11);
    hold_on = 1'b0;
    case_end("lock_band");

    // loss_thr: a locked main pushed 0.1 % off
    for (int k = 0; k < 2; k++) begin
      int t_lol;
      wr({PageSettings, AddrLockThr}, (k == 0) ? 8'h11 : 8'h81);
      run_start(20000, t_lock, t_fail);
      hold_off = 0.001;
      hold_on = 1'b1;
      wait_for(2, 20000, t_lol);
      hold_on = 1'b0;
      $display("settings_tb: loss_thr %0d: lol %0d cycles (%0.1f windows) after the push",
               (k == 0) ? 1 : 8, t_lol, t_lol / 256.0);
      if (k == 0) expect_true(t_lol > 0 && t_lol < 12 * 256,
                              $sformatf("LOCKTHR loss 1: lol %0d cycles after the push", t_lol));
      else expect_true(t_lol > 30 * 256 && t_lol < 40 * 256,
                       $sformatf("LOCKTHR loss 8: lol %0d cycles after the push", t_lol));
    end
    wr({PageSettings, AddrLockThr}, 8'h11);
    case_end("loss_thr");

    // trk_refuse
    for (int k = 0; k < 2; k++) begin
      wr({PageSettings, AddrTrkFast}, (k == 0) ? 8'h68 : 8'hC8);
      run_start(20000, t_lock, t_fail);
      // injection went on 2048 cycles before lock; four replica windows from there
      cycles_of(4 * 2058);
      rd(AddrFlags, d);
      $display("settings_tb: trk_refuse shift %0d: FLAGS 0x%h", (k == 0) ? 6 : 12, d);
      if (k == 0) expect_true(d === 8'h00, $sformatf("TRKFAST shift 6: FLAGS 0x%h", d));
      else expect_true(d[0] === 1'b1, $sformatf("TRKFAST shift 12: FLAGS 0x%h, no freeze", d));
    end
    wr({PageSettings, AddrTrkFast}, 8'h68);
    case_end("trk_refuse");

    // trk_margins (white box)
    run_start(20000, t_lock, t_fail);
    wr({PageSettings, AddrTrkFast}, 8'h63);
    wr({PageSettings, AddrTrkMgn}, 8'h25);
    cycles_of(3);
    begin
      int h, thr1, thrb;
      h = dut.u_seq.u_track.hstep_q;
      thr1 = dut.u_seq.u_track.thr1_q;
      thrb = dut.u_seq.u_track.thr_back;
      $display("settings_tb: trk_margins: H %0d, one-window threshold %0d, step-back %0d", h,
               thr1, thrb);
      expect_true(thr1 == h / 2 + h / 4 + 3,
                  $sformatf("TRKFAST fast 3: one-window threshold %0d, H %0d", thr1, h));
      expect_true(thrb == h + 20, $sformatf("TRKMGN back 5: step-back threshold %0d, H %0d", thrb, h));
    end
    wr({PageSettings, AddrTrkFast}, 8'h68);
    wr({PageSettings, AddrTrkMgn}, 8'h22);
    case_end("trk_margins");

    // readback
    run_start(20000, t_lock, t_fail);
    cycles_of(2 * 2058);
    for (int k = 0; k < 3; k++) begin
      set_page(PageReadback);
      @(negedge clk); reg_addr = AddrMcntLo;
      @(posedge clk); cnt_at_read = dut.u_main_cnt.count_q; #1; lo = reg_rdata;
      rd({PageReadback, AddrMcntHi}, hi);
      $display("settings_tb: readback MCNT %0d (counter %0d)", {hi[4:0], lo}, cnt_at_read);
      expect_true({hi[4:0], lo} == cnt_at_read && absdiff({hi[4:0], lo}, 256) <= 1,
                  $sformatf("MCNT read %0d, counter %0d, expected 256 +-1", {hi[4:0], lo}, cnt_at_read));
      cycles_of(100);
    end
    set_page(PageReadback);
    @(negedge clk); reg_addr = AddrRcntLo;
    @(posedge clk); cnt_at_read = dut.u_repl_cnt.count_q; #1; lo = reg_rdata;
    rd({PageReadback, AddrRcntHi}, hi);
    $display("settings_tb: readback RCNT %0d (counter %0d, replica %0.1f expected)", {hi[4:0], lo},
             cnt_at_read, f_free(cr, fr, RepMis) / 32.0 * 20.48e-6);
    expect_true({hi[4:0], lo} == cnt_at_read &&
                absdiff({hi[4:0], lo}, int'(f_free(cr, fr, RepMis) / 32.0 * 20.48e-6)) <= 2,
                $sformatf("RCNT read %0d, counter %0d", {hi[4:0], lo}, cnt_at_read));
    rd({PageReadback, AddrMd32}, d);
    expect_true(d == dut.u_seq.u_search.m_d32_q && d > 20 && d < 50,
                $sformatf("MD32 read %0d, search %0d", d, dut.u_seq.u_search.m_d32_q));
    rd({PageReadback, AddrRd32}, d);
    expect_true(d == dut.u_seq.u_search.r_d32_q && d > 20 && d < 50,
                $sformatf("RD32 read %0d, search %0d", d, dut.u_seq.u_search.r_d32_q));
    rd({PageReadback, AddrHstepLo}, lo);
    rd({PageReadback, AddrHstepHi}, hi);
    $display("settings_tb: readback MD32 %0d, RD32 %0d, HSTEP %0d", dut.u_seq.u_search.m_d32_q,
             d, {hi[0], lo});
    expect_true({hi[0], lo} == dut.u_seq.u_track.hstep_q && {hi[0], lo} > 0,
                $sformatf("HSTEP read %0d, tracking %0d", {hi[0], lo}, dut.u_seq.u_track.hstep_q));
    case_end("readback");
    tb_done();
  end
endmodule
