// tb_ctrl_dut.svh: emilc_ctrl as the benches of the whole controller instantiate it (dut), with
// its outputs declared here. Included inside a bench's module that declares the inputs clk,
// rst_n, ckm, ckr, reg_we, reg_addr [3:0] and reg_wdata [7:0] (each bench gives them its own
// start: a known level, or unknown in the reset test).
  logic [7:0] reg_rdata;
  logic [2:0] cm, cr;
  logic [6:0] fm, fr;
  logic       inj_en, locked, lol, cal_fail, ready;

  emilc_ctrl dut (
    .clk(clk), .rst_n(rst_n), .ckm(ckm), .ckr(ckr), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .cm(cm), .fm(fm), .cr(cr), .fr(fr),
    .inj_en(inj_en), .locked(locked), .lol(lol), .cal_fail(cal_fail), .ready(ready)
  );
