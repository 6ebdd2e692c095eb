# Logic bench: the stored offset two codes off the table's best

- What failed: the logic bench's OFFSET check (the stored offset within one code of the
  difference of the two rings' nearest codes for the replica's +0.4 % mismatch). First in
  `fast/coldstart_n15` on the hand-written placeholder parameters (`make logic-bench`,
  2026-12-19): OFFSET 1 where the table gives 3. Then, on the model bench's parameter files
  (`make model-cases`, schematic), in `fast/coldstart_n13` (`make logic-bench`, 2026-12-19,
  figures from the model): main band 0 fine 109, replica band 0 fine 108, OFFSET 1, the table
  gives 3 (main nearest 110, replica nearest 107).
- Cause: the logic. Its fine search kept a trial bit when the trial's count was not over the
  target, with bits 6..2 on 512-cycle windows, where a count is known to +-1: 0.24 % at N = 13,
  more than this band's fine step of 0.17 %. The replica's only trial of code 108 was bit 2's;
  the code runs 0.14 % over the 2.6 GHz target (0.58 of a count in that window), was read as not
  over and kept, and bits 1 and 0 can only add to a kept code. The search so ended one code over
  the largest code under the target, while the main ended correctly at 109, one under its
  nearest code; the two errors have opposite signs, and the difference came out two codes off.
  The check is right: two searches that each end at the nearest code or at the one under it give
  a difference within one code of the nearest codes' difference, which is what it asks.
- Fix (rtl/emilc_seq.sv): every fine bit on a 512-cycle window, then the Verify window at the
  searched code c lengthened to 2048 cycles (a count 0.05 to 0.07 %, under half the smallest fine
  step of 0.15 %). Its count error e and the ring's own fine step L (the count difference of the
  first two trials, fine 64 and 32 or 96) choose c + k, the largest k in -3..+3 with e + k L not
  over the target: each ring's code is its nearest code or the one under it. The cold start grows
  from 71.6 to 76.7 us (model, `emilc_model --scenario coldstart` on each committed parameter
  file, 2026-12-19; the budget is in docs/registers.md).
- Result (model, `make logic-bench` on tests/cases/model_params_{tt,slow,fast}.txt, 2026-12-19):
  failures 0, calfail_raised 1; `fast/coldstart_n13` ends at main 109, replica 107, OFFSET 2. The
  bench's new case `search_sweep` (cold starts at N = 12 and 16 at 12 reference frequencies from
  0.97 to 1.025 times 200 MHz, on each file: 72 in all) holds every ring's code to its nearest or
  the one under it and the offset to within one code: the new logic passes it; the previous logic
  (rtl/emilc_seq.sv of d13f777, built with the same bench) fails 14 of its checks at the three
  corners. `tests/rtl/seq_tb.sv` checks the same two codes after each lock in its ring model.
