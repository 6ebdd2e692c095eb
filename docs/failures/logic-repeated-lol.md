# Logic: a ring that locked and slipped again and again never ended in cal_fail

- What failed: with the RTL of commit 7cc673d, a main ring held 0.02 to 0.09 % off its target
  passes lock detection (under 1 / (64 N)), slips, recalibrates and does it again, for ever:
  `tests/rtl/faults_tb.sv` (case repeated_lol, ring 0.03 % off, Icarus 13, 2026-12-21): 19
  losses of lock in 2 ms, no cal_fail, FLAGS 0x00.
- Cause: a loss of lock always restarts the sequence; nothing counted losses against time.
- Fix: a loss within T of the one before is a repeat (FLAGS[3]); the LOLCFG.max-th loss of a row
  of repeats goes to Fail instead of recalibrating. LOLCFG (0xF): max = 4 and T = 1024 x 2^7 clk
  cycles (1.31 ms) at reset, both writable (max 0: never fail). The same case: cal_fail 415.8 us
  after CTRL.start, LOLCNT 4, FLAGS 0x08; with max 0, 14 losses in 1.5 ms and no cal_fail, FLAGS
  0x08; with T = 10.24 us (under a recovery's 87 us) no repeat, FLAGS 0x00; logic bench (case
  repeated_lol, three parameter files): cal_fail after the 4th loss, 450 to 492 us after reset
  release, LOLCNT 4, FLAGS 0x08, where the RTL of 7cc673d gave 18 or 19 losses in 2.1 ms and no
  cal_fail (`make rtl-test`, `make logic-bench`, 2026-12-21).
