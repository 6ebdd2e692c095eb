# Model bench: the code kick not settled within the kick measurement's hold (tt and slow)

## tt

- What failed: the model bench at tt (`signoff sim signoff/emilc.toml model --corner tt --out
  build/model-tt`, 2026-12-21, extracted ring and injector, schematic otherwise) ended without
  its figures after 5036 s: "not settled after the step at period 16: the phase moved 0.0130 UI
  from one period to the next (at most 0.01 UI)". The no-kick ramp tracked band 6 from fine 53 to
  72 (heating down, cooling up), crossing ten carries; code_kick() ran one sequence, 59 56 55 56
  60 59 60 62 61 62 64 63 64 (one carry of each size: 55/56 4 bits, 59/60 3, 61/62 2, 63/64 7,
  with jumps between them), 112 reference periods, 2466 s of CPU. Read step by step afterwards
  with meas/kick.py's own step_kicks and its 0.01 UI criterion (each step with the window before
  it and the one before the next step; build/model-tt/.../kick6/seq0/phases.txt): only 60 -> 59
  (shift +0.0615 UI, overshoot +0.0430, wrong way -0.0074) and 59 -> 60 (shift -0.0843,
  overshoot +0.0516, wrong way -0.0205) and the jump 60 -> 62 settled; the jump 59 -> 56, both
  steps of 55/56, 61/62 and 63/64 left moves of 0.011 to 0.0146 UI a period at the end of their
  8 periods. Across 63/64 the phase moved by some 0.5 UI within a period (+0.2942 to -0.4298 to
  -0.1771; +0.2365 to +0.3629 to -0.1935), at the edge of what a once-a-period phase can tell
  from a slip. So the kicks of the landed DAC at tt are at least 0.05 UI at a 3-bit carry (the
  two settled steps, both overshoots) and far larger at 63/64, over the 0.02 UI bound, and the
  kick table could not be made.
- Cause: the landed fine DAC's carries kick the locked ring hard and its pull-in after them is
  slow (0.8 to 0.9 of the move left a period near the end of the hold), so 8 periods a code do
  not reach the 0.01 UI a period that step_kicks takes as settled; the bench's jumps between
  carries (3 to 4 codes) add steps that settle no faster.

## slow

- What failed: the model bench's carry measurement at slow (`signoff sim signoff/emilc.toml model
  --corner slow --out build/model-slow`, 2026-12-21, extracted ring and injector, schematic
  otherwise). The no-kick ramp tracked band 7 from fine 84 to 95 (carries 85/86, 87/88, 89/90,
  91/92, 93/94); code_kick() of benches/kick.py ran the sequence 63 -> 64 -> 63 in band 7 (its own
  lock at 63) and the sequence 89 88 87 88 90 89 90 92 91 92. After the 63 -> 64 step the ring's
  phase against the reference read, period by period (loopfit.cycle_phases, ring UI):
  -0.3553 -0.2356 -0.3475 -0.3809 -0.3745 -0.3618 -0.3507 -0.3416 (before the step it sat at
  -0.2631, creeping 0.0014 UI a period). The three periods before the next step move 0.0111 and
  0.0091 UI a period, and meas/kick.py's step_kicks takes a phase as settled only at 0.01 UI a
  period or less: "not settled after the step at period 16: the phase moved 0.0111 UI". After the
  step back (64 -> 63) the phase first went the wrong way, by some 0.31 UI (read by hand from the
  same phases, not a figure of the bench), and moved 0.0214 UI a period at the end of its hold.
  code_kick() raises on it, so the bench could give no figure at slow. The run was stopped once
  that sequence had ended (its phases are in build/model-slow/.../blocks/carry/kick7/seq0/
  phases.txt), before its other sequence and lock point run ended, to free the pool.
- Cause: at slow the locked ring settles after a fine-code step by only some 0.82 to 0.87 of its
  remaining error a period (the moves above), where kick.py's hold of 8 reference periods a code
  (HOLD, sized from a decay of 0.6 a period at tt) assumes a faster pull-in; a 7-bit carry's
  step is the largest of the band, so its tail is the longest.
- Fix: not made. The hold is a constant of benches/kick.py (HOLD = 8, not a parameter of
  code_kick()), which belongs to the fine DAC's bench: the carries at slow need a hold of some 16
  periods (0.85^8 of the tail left after 8 more periods: under 0.01 UI a period from 0.011), or a
  hold parameter of code_kick() that the model bench sets by corner, and the fine DAC whose bits
  switch together (another branch) for kicks small enough to settle. Sequences of one carry
  each (its upper code, its lower, its upper again) would drop the jumps for some 14 % more ring
  periods at tt, but the carries themselves did not settle either. Until then the model bench
  fails at tt and slow (a check that cannot run fails): the rows code_kick, drift_lost_lock,
  ramp_phase, ramp_lock, cold_start and model_freq get no figure from it. The bench was not run
  at fast.

## What the parts that did finish measured (tt, the same run, read afterwards)

Read from the run folder with the bench's own functions (lock_point_run's reading, FreeRing's
frequency over the same window, lock_point_shift), not printed by the bench:
- the lock point at band 6 fine 66, the reference at the free-running 3.15485 / 3.27755 GHz over
  16: phase +0.4185 UI at 0 C, +0.4980 UI at 105 C (last moves 0.0001 and 0.0005 UI a period),
  less the delay's 171.4 / 178.1 ps: lock_phase_per_k -3.48e-4 UI/K (-0.037 UI over 0 to 105 C);
  the two lock-point runs took 598 s and 575 s of CPU (24 edges each);
- the ring at the carries (4.7 ns free-running transients, 165 s of CPU for 20 codes): steps of
  0.196, 0.195, 0.196, 0.191, 0.193, 0.181, 0.203, 0.203, 0.206, 0.195 % at 53/54 .. 71/72 (63/64
  0.181 %), against 0.19 % a code on the old table's straight line;
- the model (view model) on the no-kick file with those 18 codes added: ramp_peak_phase_ui
  0.0558 UI; with lock_phase_per_k as well 0.0917 UI (cooling, supply steps up), no lost lock;
  with a main-to-replica drift difference of +0.5 % over 0 to 105 C 0.232 UI, of -0.5 % 0.133 UI,
  no lost lock (`build/model/emilc_model --params FILE --scenario ramp [--replica-drift-per-k
  +-4.761905e-05]`, 2026-12-21, the file assembled by hand from the run folder; no kick in it).

CI time of that tt run (its command.log, the CPU of every ngspice run): 107.4 CPU minutes, 65.4
of them the carry part (the kick sequence 41.1, the two lock points 19.6, the carry frequencies
and the sequence's free-running start 3.1) and 41.9 the block measurements of items 1 to 5; the
pool's waits stretched it to 84 minutes of wall time. The lock-point runs read a lock within 0.004
UI a period by their tenth edge: 12 edges in place of 24 would halve them.
