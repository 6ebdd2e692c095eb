# Benches: a band search that did not end where the logic's does

- What failed: the lockrange, match and jitter benches took the band of meas/lockmatch.py
  band_result, the highest band whose frequency at fine 64 does not exceed 3.2 GHz, while the
  logic (rtl/emilc_seq.sv, its band search step) goes on to take b + 1, measured on the way,
  when it lies strictly nearer the target. The loop bench took the band nearest 3.2 GHz by its
  own bisection. At fast, where band 3 at fine 64 runs just above 3.2 GHz and is the nearer,
  the loop bench searched band 3 and the other benches band 2 (the loop's preset at fast is
  band 3, fine 60, as the README records).
- Cause: band_result said it was the logic's search, but was written from the search's bit
  loop alone, without its last step.
- Fix: band_result ends as the logic does (the nearer of b and b + 1; a tie keeps b), with
  tests of both sides and the tie, and the loop bench runs the same code_search. The figures
  of the lockrange, match and jitter benches at fast move with the band until they are run
  again.
