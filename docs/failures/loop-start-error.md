# loop bench: start error below 0.25 UI

- What failed: the first whole-loop run at tt locked (16 cycles in every judged period, largest
  phase step 0.0005 UI) but its start error was 0.203 UI, below the 0.25 UI that the lock row
  asks for, so it printed locked = 0.
- Cause: the rings started from their operating point at an arbitrary time, so the phase they had
  reached at the first injected edge was a matter of chance, and the reference's delay was chosen
  without knowing it.
- Fix: every run now starts the rings the same way (one reference edge with injection on at
  0.5 ns, then free-running until injection is enabled). A short probe run gives the
  free-running phase at the first injected edge and the phase the loop settles at; the whole run
  delays its reference by the time that puts the start error at 0.4 UI. At tt it measured
  0.402 UI and locked (`signoff sim signoff/emilc.toml loop --corner tt`, 2026-12-18).
