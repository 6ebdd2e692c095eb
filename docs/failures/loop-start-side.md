# Loop bench: the lock from a lagging start settled too slowly, and a 0.2 UI step left the linear range

- What failed: with the pulse generator of two RC channels and the 7-bit ring (the blocks of
  2026-12-19, 08:55), benches/loop.py and benches/model.py (development driver on signoff's
  corner headers) met three problems:
  1. the model bench at tt stopped with "not locked and settled before the step": its kappa
     block run, started by the first injected edge with the ring 0.25 UI late, was still moving
     0.037 UI a period seven periods later;
  2. the whole loop at tt, started 0.4 UI late (the sign used until then), came in by only 0.024
     to 0.037 UI a period and was still moving 0.022 UI a period at the step, 11 periods later.
     Its probe run of 6 periods, on the same slow side, had put the settled phase 0.11 UI off,
     so the start error came out at 0.49 UI instead of 0.4;
  3. at fast, the kappa block run's 0.2 UI step (the reference late, the ring early) was pulled
     0.52 UI in one period, to 0.32 UI on the other side, and decayed from there: a single kappa
     fitted it with a residual of 42 % of the step.
- Cause: the realignment is not symmetric about the locked phase. At tt a ring that leads is
  pulled in by about half its error a period (kappa about 0.5), one that lags by 0.12 to 0.25 UI
  by only 0.013 to 0.037 UI a period. At fast a leading ring of 0.2 UI is pulled past lock; one
  of 0.1 UI (either side) decays with kappa 0.60 (leading) or 0.57 (lagging), fit residuals 0.2
  and 0.6 % of the step.
- Fix: the whole run starts with the ring 0.4 UI early (the side that settles); the probe runs 9
  periods; the lock window is 8 periods, 6 more follow the step before the judged 20. The
  phase step is 0.1 UI (the reference late), inside the linear range at every corner; the kappa
  block run has 16 edges before its step (the ring starts late there and needs about 11) and
  12 after it. With the 0.1 UI step the block runs gave kappa 0.54 at slow (residual 0.9 %)
  and 0.60 at fast.
