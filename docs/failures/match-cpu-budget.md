# match bench: over its CPU budget with the 7-bit ring

- What failed: in a whole sign-off run on a clean clone (2026-12-19, the ring of 296 kit devices
  with its 7-bit fine DAC), the match bench took 2.3 to 2.6 CPU-minutes a sample at fast, 3.0 to
  3.3 at tt and 4.1 to 5.7 at slow, against about 2 (30 samples run in CI); at tt in a separate
  run it took 2.7 (`signoff sim signoff/emilc.toml match --corner tt --samples 2`). The figures
  themselves (residual 0.03 to 0.33 %) were met.
- Cause: 11 to 13 transients of 2.2 ns a sample, of two rings that had grown from 182 to 296
  devices each, on a machine whose every core was busy; each fine search went on until two
  adjacent codes bracketed 3.2 GHz, which costs a transient more than finding the nearest code.
- Fix: the fine searches end as soon as a measured code lies within half a code's step of
  3.2 GHz (lockmatch.fine_next), start from a first guess of 0.2 % of 3.2 GHz a code, and their
  transients are 1.8 ns (frequency from 0.6 ns on); the band search keeps 2.2 ns. Expected 7 to 9
  transients a sample; not yet confirmed by a run, as the ngspice slots of the machine were all
  held when the change was made.
