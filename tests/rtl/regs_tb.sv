// regs_tb: unit bench of emilc_regs. Checks the reset values, that every read-write register
// reads back what was written (two patterns, only its implemented bits), that CTRL.start gives
// one start pulse, reads 0 and leaves the other CTRL bits (mode and page) as they were (case
// ctrl_start), that the page field CTRL[7:6] resets to 0, reads back, is kept by a start, that
// CTRL reads and writes at 0x0 on every page, that each page's address 0x1 reaches its own
// register only, and that the unused addresses of pages 1..3 read 0 and ignore writes (case
// pages), that the settings (page 1, 0x1..0x8) reset to CfgReset, read back and drive cfg_o
// (case settings), that the read-back addresses (page 2, 0x1..0x8) show their inputs, a wide
// value's high bits held from the low byte's read (case readback), that writes to read-only
// addresses change nothing, that each read-only address shows its input (FLAGS, 0xE, each of its
// six bits in its place), that LOLCFG (0xF) resets to 0x74, reads back all 8 bits and drives
// lol_max and lol_win, and that reg_rdata follows reg_addr one clk edge later. Addresses are
// {page, reg_addr}, the page set through CTRL as software does it (tb_bus.svh). Self-checking:
// prints each failure, exits non-zero on any.
`timescale 1ns / 1ps
module regs_tb;
  import emilc_pkg::*;

`define TB_NAME "regs"
`include "tb_check.svh"

  logic clk = 1'b0, rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic start, manual, man_inj_en, track_en;
  logic [4:0] ndiv;
  logic [2:0] man_cm, man_cr;
  logic [6:0] man_fm, man_fr;
  // read-only inputs, driven with distinct patterns
  logic ready = 1'b1, locked = 1'b0, lol_seen = 1'b1, cal_fail = 1'b0;
  logic [3:0] state = 4'h6;
  logic [2:0] cm = 3'd5, cr = 3'd2;
  logic [6:0] fm = 7'h55, fr = 7'h2A;
  logic [7:0] offset = 8'hF5, lol_cnt = 8'h03, trk_cnt = 8'hC4;
  logic trk_fault = 1'b1, trk_step = 1'b0;
  logic code_end = 1'b1, lol_rep = 1'b0, trk_nomove = 1'b1, cal_step = 1'b0;
  logic [3:0] lol_max, lol_win;
  cfg_t cfg;
  logic [CntW-1:0] m_count = 13'h1ABC, r_count = 13'h0123;
  logic [7:0] m_d32 = 8'd37, r_d32 = 8'd41;
  logic [8:0] hstep = 9'h1C5;
  int starts = 0;

  emilc_regs dut (
    .clk_i(clk), .rst_ni(rst_n), .we_i(reg_we), .addr_i(reg_addr), .wdata_i(reg_wdata),
    .rdata_o(reg_rdata),
    .start_o(start), .manual_o(manual), .man_inj_en_o(man_inj_en), .track_en_o(track_en),
    .ndiv_o(ndiv), .man_cm_o(man_cm), .man_fm_o(man_fm), .man_cr_o(man_cr), .man_fr_o(man_fr),
    .ready_i(ready), .locked_i(locked), .lol_seen_i(lol_seen), .cal_fail_i(cal_fail),
    .state_i(state), .cm_i(cm), .fm_i(fm), .cr_i(cr), .fr_i(fr), .offset_i(offset),
    .lol_cnt_i(lol_cnt), .trk_cnt_i(trk_cnt), .trk_fault_i(trk_fault), .trk_step_i(trk_step),
    .code_end_i(code_end), .lol_rep_i(lol_rep), .trk_nomove_i(trk_nomove), .cal_step_i(cal_step),
    .lol_max_o(lol_max), .lol_win_o(lol_win), .cfg_o(cfg),
    .m_count_i(m_count), .r_count_i(r_count), .m_d32_i(m_d32), .r_d32_i(r_d32), .hstep_i(hstep)
  );

  always #5 clk = ~clk;
  always @(posedge clk) if (start) starts++;

`include "tb_bus.svh"

  task automatic expect_rd(input logic [5:0] a, input logic [7:0] exp, input string what);
    logic [7:0] d;
    rd(a, d);
    expect_true(d === exp, $sformatf("%s: address 0x%h read 0x%h, expected 0x%h", what, a, d, exp));
  endtask

  // The settings (page 1, 0x1..0x8): address, implemented bits, reset value, in the map's order.
  task automatic check_settings();
    logic [5:0] addr [8];
    logic [7:0] mask [8], rst [8];
    addr = '{{PageSettings, AddrLockK}, {PageSettings, AddrLockTry}, {PageSettings, AddrLockThr},
             {PageSettings, AddrWait}, {PageSettings, AddrWinCfg}, {PageSettings, AddrTrkMgn},
             {PageSettings, AddrTrkFast}, {PageSettings, AddrTrkQuiet}};
    mask = '{8'h1F, 8'h7F, 8'hFF, 8'hFF, 8'hFF, 8'hFF, 8'hFF, 8'h1F};
    rst  = '{8'h08, 8'h20, 8'h11, 8'h80, 8'h78, 8'h22, 8'h68, 8'h08};
    expect_true(cfg === CfgReset, $sformatf("cfg_o after reset %h, CfgReset %h", cfg, CfgReset));
    for (int i = 0; i < 8; i++) expect_rd(addr[i], rst[i], $sformatf("reset of setting %0d", i));
    for (int p = 0; p < 2; p++) begin
      for (int i = 0; i < 8; i++) begin
        logic [7:0] v;
        v = 8'((p == 0) ? 8'hA5 : 8'h5A) ^ 8'(i * 17);
        wr(addr[i], v);
        expect_rd(addr[i], v & mask[i], $sformatf("setting %0d read-back", i));
      end
    end
    // the last pattern's fields on cfg_o
    expect_true(cfg.lock_k == 5'((8'h5A ^ 8'd0) & 8'h1F) &&
                cfg.lock_tries == 7'((8'h5A ^ 8'd17) & 8'h7F) &&
                {cfg.loss_thr, cfg.lock_band} == (8'h5A ^ 8'd34) &&
                cfg.wait_cyc == (8'h5A ^ 8'd51) &&
                {cfg.vtol_sh, cfg.settle} == (8'h5A ^ 8'd68) &&
                {cfg.trk_judge, cfg.trk_back} == (8'h5A ^ 8'd85) &&
                {cfg.trk_ref_sh, cfg.trk_fast} == (8'h5A ^ 8'd102) &&
                cfg.trk_quiet == 5'((8'h5A ^ 8'd119) & 8'h1F),
                $sformatf("cfg_o %h does not carry the settings written", cfg));
    // back to the reset values
    for (int i = 0; i < 8; i++) wr(addr[i], rst[i]);
    expect_true(cfg === CfgReset, $sformatf("cfg_o %h after the reset values were written", cfg));
  endtask

  // Read-back (page 2, 0x1..0x8): each low byte and the high bits held at its read, while the value
  // changes between the two reads.
  task automatic check_readback();
    logic [7:0] lo, hi;
    expect_rd({PageReadback, AddrMd32}, 8'd37, "MD32");
    expect_rd({PageReadback, AddrRd32}, 8'd41, "RD32");
    rd({PageReadback, AddrMcntLo}, lo);
    m_count = 13'h0A77;       // a window ends between the two reads
    rd({PageReadback, AddrMcntHi}, hi);
    expect_true({hi, lo} === 16'h1ABC,
                $sformatf("MCNT read 0x%h%h, expected 0x1ABC (the value at the low read)", hi, lo));
    rd({PageReadback, AddrMcntLo}, lo);
    rd({PageReadback, AddrMcntHi}, hi);
    expect_true({hi, lo} === 16'h0A77, $sformatf("MCNT read 0x%h%h, expected 0x0A77", hi, lo));
    rd({PageReadback, AddrRcntLo}, lo);
    r_count = 13'h1F00;
    rd({PageReadback, AddrRcntHi}, hi);
    expect_true({hi, lo} === 16'h0123,
                $sformatf("RCNT read 0x%h%h, expected 0x0123 (the value at the low read)", hi, lo));
    rd({PageReadback, AddrHstepLo}, lo);
    hstep = 9'h03A;
    rd({PageReadback, AddrHstepHi}, hi);
    expect_true({hi, lo} === 16'h01C5,
                $sformatf("HSTEP read 0x%h%h, expected 0x01C5 (the value at the low read)", hi, lo));
    rd({PageReadback, AddrHstepLo}, lo);
    rd({PageReadback, AddrHstepHi}, hi);
    expect_true({hi, lo} === 16'h003A, $sformatf("HSTEP read 0x%h%h, expected 0x003A", hi, lo));
  endtask

  initial begin
    logic [7:0] d;
    #12 rst_n = 1'b1;
    // Reset values.
    expect_rd(AddrCtrl, 8'h08, "reset CTRL (track_en 1)");
    expect_rd(AddrNdiv, 8'd16, "reset NDIV");
    expect_rd(AddrManCm, 8'd0, "reset MAN_CM");
    expect_rd(AddrManFm, 8'd64, "reset MAN_FM");
    expect_rd(AddrManCr, 8'd0, "reset MAN_CR");
    expect_rd(AddrManFr, 8'd64, "reset MAN_FR");
    expect_rd(AddrLolCfg, 8'h74, "reset LOLCFG");
    expect_true(lol_max === 4'd4 && lol_win === 4'd7,
                $sformatf("reset lol_max %0d lol_win %0d, expected 4 and 7", lol_max, lol_win));
    // Read-write registers: two patterns each, only the implemented bits read back.
    for (int p = 0; p < 2; p++) begin
      logic [7:0] v;
      v = (p == 0) ? 8'hFF : 8'h5A;
      wr(AddrNdiv, v);  expect_rd(AddrNdiv, v & 8'h1F, "NDIV read-back");
      wr(AddrManCm, v); expect_rd(AddrManCm, v & 8'h07, "MAN_CM read-back");
      wr(AddrManFm, v); expect_rd(AddrManFm, v & 8'h7F, "MAN_FM read-back");
      wr(AddrManCr, ~v); expect_rd(AddrManCr, ~v & 8'h07, "MAN_CR read-back");
      wr(AddrManFr, ~v); expect_rd(AddrManFr, ~v & 8'h7F, "MAN_FR read-back");
      wr(AddrLolCfg, ~v); expect_rd(AddrLolCfg, ~v, "LOLCFG read-back");
    end
    expect_true(lol_max === 4'h5 && lol_win === 4'hA,
                $sformatf("LOLCFG 0xA5 gave lol_max %h lol_win %h", lol_max, lol_win));
    expect_true(ndiv === 5'h1A && man_cm === 3'h2 && man_fm === 7'h5A && man_cr === 3'h5 &&
                man_fr === 7'h25,
                $sformatf("outputs ndiv %h man %h %h %h %h", ndiv, man_cm, man_fm, man_cr, man_fr));
    case_end("read_write");
    // CTRL: a write without bit 0 writes the mode bits; a write with bit 0 is a start alone: one
    // pulse, reads 0, and the mode bits stay as they were, whatever the write's other bits.
    starts = 0;
    wr(AddrCtrl, 8'h06);
    expect_rd(AddrCtrl, 8'h06, "CTRL after 0x06 (manual, injection, track_en written 0)");
    expect_true(starts == 0 && manual === 1'b1 && man_inj_en === 1'b1 && track_en === 1'b0,
                $sformatf("CTRL 0x06 gave %0d start pulses, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    wr(AddrCtrl, 8'h08);
    expect_rd(AddrCtrl, 8'h08, "CTRL after 0x08");
    expect_true(starts == 0 && manual === 1'b0 && man_inj_en === 1'b0 && track_en === 1'b1,
                $sformatf("CTRL 0x08 gave %0d start pulses, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    wr(AddrCtrl, 8'h01);
    expect_rd(AddrCtrl, 8'h08, "CTRL after a start (0x01) with tracking on: tracking stays on");
    expect_true(starts == 1 && manual === 1'b0 && man_inj_en === 1'b0 && track_en === 1'b1,
                $sformatf("CTRL 0x01 gave %0d start pulses, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    wr(AddrCtrl, 8'h07);
    expect_rd(AddrCtrl, 8'h08, "CTRL after a start written as 0x07: the mode bits stay");
    expect_true(starts == 2 && manual === 1'b0 && man_inj_en === 1'b0 && track_en === 1'b1,
                $sformatf("CTRL 0x07 gave %0d start pulses in all, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    wr(AddrCtrl, 8'h00);
    wr(AddrCtrl, 8'h09);
    expect_rd(AddrCtrl, 8'h00, "CTRL after a start written as 0x09 with tracking off: it stays off");
    expect_true(starts == 3 && track_en === 1'b0,
                $sformatf("CTRL 0x09 gave %0d start pulses in all, track %b", starts, track_en));
    wr(AddrCtrl, 8'h08);
    // a start leaves the page too
    wr(AddrCtrl, 8'h88);
    wr(AddrCtrl, 8'h01);
    expect_rd(AddrCtrl, 8'h88, "CTRL after a start (0x01) on page 2: the page stays");
    wr(AddrCtrl, 8'h41);
    expect_rd(AddrCtrl, 8'h88, "CTRL after a start written as 0x41 on page 2: the page stays");
    expect_true(starts == 5 && track_en === 1'b1,
                $sformatf("starts on page 2: %0d start pulses in all, track %b", starts, track_en));
    wr(AddrCtrl, 8'h08);
    case_end("ctrl_start");
    // Pages: CTRL[7:6] at reset 0 (checked above: CTRL read 0x08), read back on every page; each
    // page's 0x1 its own register; unused addresses of pages 1..3 read 0 and ignore writes.
    for (int p = 0; p < 4; p++) begin
      wr(AddrCtrl, 8'(p << 6) | 8'h08);
      expect_rd(AddrCtrl, 8'(p << 6) | 8'h08, $sformatf("CTRL read on page %0d", p));
      expect_true(manual === 1'b0 && man_inj_en === 1'b0 && track_en === 1'b1 && starts == 5,
                  $sformatf("page %0d set: manual %b inj %b track %b, %0d starts", p, manual,
                            man_inj_en, track_en, starts));
    end
    // page 3 (CTRL[7:6] = 3, set just above): every address but CTRL reads 0, writes change nothing
    for (int a = 1; a < 16; a++) begin
      wr_port(4'(a), 8'hFF);
      rd_port(4'(a), d);
      expect_true(d === 8'h00, $sformatf("page 3 address 0x%h read 0x%h, expected 0", a, d));
    end
    expect_true(cfg === CfgReset && ndiv === 5'h1A && lol_max === 4'h5 && lol_win === 4'hA &&
                man_cm === 3'h2 && man_fm === 7'h5A && man_cr === 3'h5 && man_fr === 7'h25,
                "writes on page 3 changed a register");
    // pages 1 and 2: the addresses past 0x8 read 0 and ignore writes
    for (int p = 1; p < 3; p++) begin
      for (int a = 9; a < 16; a++) begin
        wr({2'(p), 4'(a)}, 8'hFF);
        expect_rd({2'(p), 4'(a)}, 8'h00, $sformatf("page %0d unused address 0x%h", p, a));
      end
    end
    expect_true(cfg === CfgReset && ndiv === 5'h1A && lol_max === 4'h5 && lol_win === 4'hA &&
                man_cm === 3'h2 && man_fm === 7'h5A && man_cr === 3'h5 && man_fr === 7'h25,
                "writes to unused addresses of pages 1 and 2 changed a register");
    // 0x1 of each page: NDIV, LOCKK, MCNT_LO, none changed through another page
    wr(6'h01, 8'd13);
    wr({PageSettings, AddrLockK}, 8'd3);
    expect_rd(6'h01, 8'd13, "NDIV after LOCKK (page 1, 0x1) was written");
    expect_rd({PageSettings, AddrLockK}, 8'd3, "LOCKK after its write");
    wr({PageReadback, AddrMcntLo}, 8'd0);
    expect_rd({PageReadback, AddrMcntLo}, 8'hBC, "MCNT_LO (page 2, 0x1)");
    expect_true(ndiv === 5'd13 && cfg.lock_k === 5'd3,
                $sformatf("NDIV %0d, LOCKK %0d after page 2's 0x1 was written", ndiv, cfg.lock_k));
    wr(6'h01, 8'h1A);
    wr({PageSettings, AddrLockK}, 8'd8);
    expect_rd(AddrCtrl, 8'h48, "CTRL on page 1 after set_page (mode bits as read)");
    wr(AddrCtrl, 8'h08);
    case_end("pages");
    // The settings: reset values, read-back of their implemented bits, and cfg_o.
    check_settings();
    case_end("settings");
    // Read-only addresses show their inputs, and writes to them change nothing.
    for (int a = 2; a < 15; a++) begin
      if (a >= 3 && a <= 6) continue;
      wr(6'(a), 8'hA5);
    end
    for (int a = 1; a < 16; a++) wr({PageReadback, 4'(a)}, 8'hA5);
    expect_rd(AddrStatus, 8'h65, "STATUS");
    expect_rd(AddrCm, 8'h05, "CM");
    expect_rd(AddrFm, 8'h55, "FM");
    expect_rd(AddrCr, 8'h02, "CR");
    expect_rd(AddrFr, 8'h2A, "FR");
    expect_rd(AddrOffset, 8'hF5, "OFFSET");
    expect_rd(AddrLolCnt, 8'h03, "LOLCNT");
    expect_rd(AddrTrkCnt, 8'hC4, "TRKCNT");
    expect_rd(AddrFlags, 8'h15, "FLAGS");
    expect_rd(AddrLolCfg, 8'hA5, "LOLCFG kept through the read-only writes");
    expect_rd(AddrManFm, 8'h25 ^ 8'h7F, "MAN_FM kept through the read-only writes");
    // STATUS bits in place: change each input and read again.
    ready = 1'b0; locked = 1'b1; lol_seen = 1'b0; cal_fail = 1'b1; state = 4'h9;
    expect_rd(AddrStatus, 8'h9A, "STATUS with the other bits");
    trk_fault = 1'b0; trk_step = 1'b1; code_end = 1'b0; lol_rep = 1'b1; trk_nomove = 1'b0;
    cal_step = 1'b1;
    expect_rd(AddrFlags, 8'h2A, "FLAGS with the other bits");
    case_end("read_only");
    check_readback();
    case_end("readback");
    // Read latency: the data of a new address appears at the next clk edge, not before.
    set_page(Page0);
    @(negedge clk); reg_addr = AddrCm;
    @(posedge clk); #1;
    @(negedge clk); reg_addr = AddrFm;
    #1;
    expect_true(reg_rdata === 8'h05,
                $sformatf("reg_rdata changed before the clk edge (0x%h)", reg_rdata));
    @(posedge clk); #1;
    expect_true(reg_rdata === 8'h55,
                $sformatf("reg_rdata 0x%h one edge after the address, expected 0x55", reg_rdata));
    case_end("latency");
    tb_done();
  end
endmodule
