# Logic: a replica that stopped near a window's end let one step through

- What failed: with the RTL of commit 7cc673d, a replica whose clock stops 20 or 30 clk cycles
  before a replica window's end gives that window a count 20 or 30 short (1 to 1.5 %, under the
  refusal's 1.56 %, over the one-window rule's 1.5 steps): `tests/rtl/faults_tb.sv` (case
  stop_near_window_end, Icarus 13, 2026-12-21): fr 61 -> 62 and fm 67 -> 68 before the next
  window (count 0) froze the tracking (the 10-cycle stop gave a count too short by too little to
  step).
- Cause: the refusal looked at the count alone; a short count in range is a plausible one.
- Fix: the replica's counter raises a stall after 4 clk cycles without a change of its
  synchronised count (`rtl/emilc_freq_cnt.sv`, stall_o); `emilc_track` refuses a window in which
  the stall rose (freeze, FLAGS[0]) and applies nothing while a stall is seen during a window's
  end stages. The same case: fr and fm do not move at 10, 20 and 30 cycles, FLAGS 0x01; logic
  bench (case stop_near_window_end, three parameter files): the same (`make rtl-test`, `make
  logic-bench`, 2026-12-21).
