# Logic: a fine code at its end said nothing

- What failed: with the RTL of commit 7cc673d the codes saturate at 0 and 127 with no flag: a
  drift further that way is no longer followed and the main drifts out of lock with nothing
  to say why. `tests/rtl/faults_tb.sv` (case code_end: the target near the top of band 7, fm 118
  and fr 110 at lock, then -2 % over 40 windows; Icarus 13, 2026-12-21): fm reached 127 with
  FLAGS 0x00.
- Cause: `emilc_track` clamps fm to 0..127 and stops fr at its ends silently.
- Fix: FLAGS[2] (code_end) is set in LockDet and Locked whenever fm or fr is at 0 or 127, before
  the drift takes the main out of lock. The same case: FLAGS[2] set when fm reached 127, the main
  still locked; logic bench (case code_end, the target at fine 12 of band 0 and the 0 -> 105 C
  ramp): a code reached 0 before any lol and FLAGS[2] read set (`make rtl-test`, `make
  logic-bench`, 2026-12-21).
