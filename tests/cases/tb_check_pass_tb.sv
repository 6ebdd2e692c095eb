// tb_check_pass_tb: every check of tests/rtl/tb_check.svh passes (run by tests/test_tb_check.py):
// 2 checks, 0 failures, case one passes, exit status 0.
`timescale 1ns / 1ps
module tb_check_pass_tb;
`define TB_NAME "tb_check_pass"
`include "tb_check.svh"
  initial begin
    #10;
    expect_true(1'b1, "a passing check");
    expect_true(3 > 2, "another");
    case_end("one");
    tb_done();
  end
endmodule
