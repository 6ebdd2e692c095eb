# Logic bench: the stored offset two codes off the table's best at one corner (a listed miss)

- What failed: in the logic bench's case `fast/coldstart_n15` (`make logic-bench`, 2026-12-19,
  on the hand-written placeholder tests/cases/model_params_fast.txt, figures from the model) the
  OFFSET register read 1 where the code table gives 3 for the replica's +0.4 % mismatch; the
  check allows one code. The main ring took fine 53 (-0.125 % off 3.0 GHz) where 54 is nearest
  (+0.056 %), and the replica 52 (+0.093 %) where 51 is nearest (-0.089 %).
- Cause: each fine search keeps the largest code whose window count is not over the target, and
  a window's count is known to +-1 (0.10 % in the 1024-cycle windows at N = 15), about half of
  this table's 0.18 % fine step there. Each ring can so end one code off its nearest, in opposite
  directions, and their difference two codes off. The trimmed main code still lies within the
  specification's 0.5 % of the replica (checked in the same case), but a fine step near the
  ring's 0.3 % bound would take it past that.
- Fix: none in the model or the bench; the check stays as it is and the case stays listed as a
  miss. A final step of the logic's fine search that keeps the nearer of the last two codes (as
  its band search does), or longer last windows, would close it.
