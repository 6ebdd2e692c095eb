# Benches: ring frequencies read over windows of different lengths

**What failed.** To shorten the free-running ring runs, a first version of benchlib's FreeRing
ran each code of a run as long as the lowest frequency measured before it needed (the first code
at the full 4.7 ns). The tune bench at tt then read fmax 4.7121 GHz against 4.7146 GHz at the full
length (band 7 fine 127; `signoff sim signoff/emilc.toml tune --corner tt`, 2026-12-19), and in a
band's run the first code was read over 1.2 to 4.7 ns while the others were read over 1.2 to
2.7 ns; in `make tune` the 64-unit carry (fine 63 to 64) would have compared two codes read over
different spans, since each half of a band ran in its own session.

**Cause.** The ring goes on speeding up slowly after its start (its bias and self-heating settle:
about 0.5 % over the first 25 ns at tt), so a frequency depends a little on the span it is read
over: 0.05 % between those two spans, a quarter of a fine LSB, which is as large as the
steps that the monotonicity check and the LSB report are about.

**Fix.** Every code of a run is read over one window (a65cb00): the first code's full-length
transient sizes it and is itself read over it (FreeRing.first), and `make tune` reads every code
of a band over the window of the band's fine 0, in both halves. A code slower than its window is
run again at full length.
