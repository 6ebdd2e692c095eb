# Logic: a stopped replica walked the main out of lock

- What failed: in behavioural runs of the RTL of commit 3f4bd4c, with the replica stopped after
  lock, fr rose a code a window and the main followed from 67 to 72 in 100 us, out of its lock
  range. `tests/rtl/lock_cases_tb.sv` (case replica_stops_after_lock, Icarus 13, 2026-12-20):
  fm 67 -> 64, fr 61 -> 64 and the main lost lock; the logic bench (same case, three parameter
  files): fr went to 127, lol, and the restart ended in cal_fail; nothing said why.
- Cause: the tracking took every replica count as a drift: a count of 0 is a window far slower
  than cref, and its one-window rule stepped the code at every window.
- Fix: `rtl/emilc_track.sv` refuses a replica window further than target/64 (1.56 %) from its
  target, which no drift that the tracking follows can give (the replica is held within a step of
  its calibrated frequency, within 0.78 % of the target, and such a drift would take the main
  out of its lock range anyway): the tracking freezes, the codes stay, and FLAGS[0] (new register
  0xE) is set until the next start. In both benches fm and fr now stay for 300 us, the main stays
  locked, and FLAGS reads 0x01.
