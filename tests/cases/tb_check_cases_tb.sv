// tb_check_cases_tb: known answers of tests/rtl/tb_check.svh (the checks that the Icarus benches
// share), run by tests/test_tb_check.py. At 1.5 us: one passing check and one failing in case
// one, a check on an unknown condition in case two (it must fail), one passing check in case
// three; then tb_done. Expected: 4 checks, 2 failures, a non-zero exit. Compiled with
// -DTB_FAIL_AT and without it (the failure lines with and without the time).
`timescale 1ns / 1ps
module tb_check_cases_tb;
`define TB_NAME "tb_check_cases"
`include "tb_check.svh"
  initial begin
    #1500;
    expect_true(1'b1, "a passing check");
    expect_true(1'b0, "a failing check");
    case_end("one");
    expect_true(1'bx, "an unknown condition");
    case_end("two");
    expect_true(1'b1, "a passing check");
    case_end("three");
    tb_done();
  end
endmodule
