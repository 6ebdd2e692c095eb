// regs_tb: unit bench of emilc_regs. Checks the reset values, that every read-write register
// reads back what was written (two patterns, only its implemented bits), that CTRL.start gives
// one start pulse and reads 0, that writes to read-only addresses change nothing, that each
// read-only address shows its input (FLAGS, 0xE, each of its six bits in its place), that LOLCFG
// (0xF) resets to 0x74, reads back all 8 bits and drives lol_max and lol_win, and that reg_rdata
// follows reg_addr one clk edge later. Self-checking: prints each failure, exits non-zero on any.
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
    .lol_max_o(lol_max), .lol_win_o(lol_win)
  );

  always #5 clk = ~clk;
  always @(posedge clk) if (start) starts++;

`include "tb_bus.svh"

  task automatic expect_rd(input logic [3:0] a, input logic [7:0] exp, input string what);
    logic [7:0] d;
    rd(a, d);
    expect_true(d === exp, $sformatf("%s: address 0x%h read 0x%h, expected 0x%h", what, a, d, exp));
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
    // CTRL: start pulses once and reads 0; the other bits read back and drive their outputs.
    starts = 0;
    wr(AddrCtrl, 8'h07);
    expect_rd(AddrCtrl, 8'h06, "CTRL after 0x07 (start reads 0, track_en written 0)");
    expect_true(starts == 1 && manual === 1'b1 && man_inj_en === 1'b1 && track_en === 1'b0,
                $sformatf("CTRL 0x07 gave %0d start pulses, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    wr(AddrCtrl, 8'h08);
    expect_rd(AddrCtrl, 8'h08, "CTRL after 0x08");
    expect_true(starts == 1 && manual === 1'b0 && man_inj_en === 1'b0 && track_en === 1'b1,
                $sformatf("CTRL 0x08 gave %0d start pulses in all, manual %b inj %b track %b",
                          starts, manual, man_inj_en, track_en));
    // Read-only addresses show their inputs, and writes to them change nothing.
    for (int a = 2; a < 15; a++) begin
      if (a >= 3 && a <= 6) continue;
      wr(4'(a), 8'hA5);
    end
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
    // Read latency: the data of a new address appears at the next clk edge, not before.
    @(negedge clk); reg_addr = AddrCm;
    @(posedge clk); #1;
    @(negedge clk); reg_addr = AddrFm;
    #1;
    expect_true(reg_rdata === 8'h05,
                $sformatf("reg_rdata changed before the clk edge (0x%h)", reg_rdata));
    @(posedge clk); #1;
    expect_true(reg_rdata === 8'h55,
                $sformatf("reg_rdata 0x%h one edge after the address, expected 0x55", reg_rdata));
    tb_done();
  end
endmodule
