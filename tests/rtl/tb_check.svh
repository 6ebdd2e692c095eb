// tb_check.svh: the failure count, checks and verdict lines that the self-checking benches of
// tests/rtl/ share. Included inside a bench's module, after `define TB_NAME "name" (the bench's
// name without _tb, as its lines print it); `define TB_FAIL_AT before it to give each failure
// line the simulation time.
//   errors, checks, case_errors   failed checks, checks made, failed checks since case_end
//   fail(msg)           one failure, printed `FAIL name: msg` (with ` (at T us)` under TB_FAIL_AT)
//   expect_true(c, msg) one check: a failure when c is not 1
//   case_end(case)      prints `name_tb: case CASE: pass` (or FAIL) for the checks since the last
//   tb_done()           prints `name_tb: C checks, E failures`; exits non-zero ($fatal) on any
//                       failure, else $finish
  int errors = 0, checks = 0, case_errors = 0;

  task automatic fail(input string msg);
    errors++;
    case_errors++;
`ifdef TB_FAIL_AT
    $display("FAIL %s: %s (at %0.2f us)", `TB_NAME, msg, $realtime / 1000.0);
`else
    $display("FAIL %s: %s", `TB_NAME, msg);
`endif
  endtask

  task automatic expect_true(input bit cond, input string msg);
    checks++;
    if (!cond) fail(msg);
  endtask

  task automatic case_end(input string name);
    $display("%s_tb: case %s: %s", `TB_NAME, name, case_errors == 0 ? "pass" : "FAIL");
    case_errors = 0;
  endtask

  task automatic tb_done();
    $display("%s_tb: %0d checks, %0d failures", `TB_NAME, checks, errors);
    if (errors != 0) $fatal(1, "%s_tb failed", `TB_NAME);
    $finish;
  endtask
